# tx_analog: clock routes named as their pins

## 1 Failure

With each phase pin of tx_analog driven by a kit clock buffer (sky130_fd_sc_hd__clkbuf_4 on its own rail behind the package), the divider made no CLK250 edge and pulse_gen no pulse after reset at any corner. The pins sat near mid-rail or near VDD and moved by 0.06 to 0.19 V.

## 2 Cause

The routes from the four clkbufs to pulse_gen and the dividers were named ck0, ck90, ck180 and ck270, and the pins CK0 to CK270. SPICE nets ignore case, so each route was its own pin. Every clkbuf then drove its own input through the 30 Ω route, and pulse_gen and both dividers hung on the raw pin. The link bench drove the pins from 50 Ω pulse sources, which out-pulled the clkbufs through the route, so the lane ran while the clkbufs fought the sources on every edge. The block benches that hold the clock section (clkbuf_edge, ck250_tree, slots, rail_clocks) wire it with their own input names and never instantiate tx_analog.

## 3 Fix

The routes are now ck0_route to ck270_route. The clkbuf, pulse_gen, div2 and dummy divider structure is unchanged. The clock_start bench drives the pins from kit clock buffers and holds the rows clock_start_clk250 (at least 2 full-swing CLK250 rises in the 11.3 ns after reset) and clock_start_pulses (at least 5 full-swing pulses on each of P0 to P3 and PB0 to PB3). tests/test_net_names.py fails where two nets of a subcircuit in spice/ or the cell netlists differ only in case.

## 4 Runs

`signoff sim signoff/lane.toml clock_start --corner typical,slow,fast -j 3` on 047936b, and on the same tree with tx_analog as it was before it, gave the figures below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| CLK250 rises after reset, before / after | 0 / 3 | 0 / 3 | 0 / 3 |
| Fewest slot pulses after reset, before / after | 0 / 5 | 0 / 5 | 0 / 5 |
| Smallest swing of a phase pin, before / after | 0.069 / 1.877 V | 0.063 / 1.792 V | 0.187 / 1.955 V |

The three corners of the bench after the fix took 4.9 CPU minutes in all, run beside the three corners before it.

## 5 Link bench

With the routes separated, the link bench at typical stopped at 64.4 ns with "timestep too small" in the extracted pad diode xtx.xpadp.x0, at the same time on a rerun and with trtol 7. The pads were at least 0.53 V inside the rails there, so no diode conducted, and the stop is the diodes' picoohm internal nodes (doc/notes/slots-pad-diode.md). Copies of the typical deck were run side by side with one setting changed each. The results are listed below.

| Setting | Result |
|---|---|
| reltol 4e-3, trtol 15 (as before) | stops at 64.4 ns |
| reltol 4e-3, trtol 7 | stops at 64.4 ns |
| reltol 2e-3 | runs through, 21.4 CPU minutes beside five other runs |
| method gear | runs through, 21.3 CPU minutes beside five other runs |
| sparse solver in place of KLU | at 81 ns when the others had finished, ended there |

The tighter tolerance was kept. `signoff sim signoff/lane.toml link` with it on e207f01 gave the figures below, beside two other runs.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Symbol errors, compared | 0 of 134 | 0 of 134 | 0 of 134 |
| Worst eye height | 231.9 mV | 192.5 mV | 259.7 mV |
| Level mismatch ratio | 0.996 | 0.969 | 0.988 |
| Energy per bit | 12.35 pJ | 10.30 pJ | 14.88 pJ |
| CPU time of the transistor lane | 18.1 min | 21.7 min | 19.6 min |

Energy per bit moved by less than 0.01 pJ from the CI run of e005d1f, so the clkbufs' fight with the bench sources had cost little.

At slow the tighter tolerance reads the level mismatch ratio 0.969 against 0.973 at 4e-3 on the same tree, under the stretch goal of 0.97, which gates nothing (pending level-mismatch-stretch-slow). The CI run of 6a374db gave the same figures at every corner.
