# aster-lane

aster-lane is a 2 GBd PAM4 transmitter slice (4 Gb/s) in SKY130 at 1.8 V ± 5 % from 0 to 85 °C, for the host side of a short-reach optical module. It takes 32-bit words at 125 MHz to a differential pad pair. A 64-entry look-up table, addressed by three successive symbols, pre-compensates both the 8 dB loss of the board channel and the compression of the module's modulator driver. The analog path interleaves the codes twice, 2:1 in latch muxes and 4:1 in pulse-gated serialisers, and drives one source-series-terminated DAC of 127 units (50 Ω) per pad.

## 1 Block diagram

Every block left of the pads is transistors; the channel and the far end belong to the testbench.

```
SEG[63:0] (250 MHz) ──► 32 mux2_latch ──► 8 ser4 ──► 16 predrv ──► 16 sst_leg ──► TXP/TXN ──► channel ──► far end
                           ▲                 ▲                                   pad_esd     8 dB at     150 fF, 100 ohm,
CK0/90/180/270 ─► 4 clkbuf ┼─► pulse_gen ────┘                                   200 fF      1 GHz       cubic compression
     500 MHz               └─► div2 (reset) ─► CK250A/B to the latch muxes, CLK250 and CLK125 to the logic
```

The leaf cells are xschem schematics in `cells/`. The levels above them (`spice/segment.spice`, `spice/tx_analog.spice`) are hand-written SPICE with estimated wire loads. The look-up table is built by the C table builder in `fw/` from a polynomial of linear taps and a main-symbol cubic with even terms.

## 2 Results

The lane results below come from the whole transistor lane (schematic netlists, no layout yet) with the first-cut table of `fw/coeffs/first_cut.txt`, carrying 168 Gray-coded PRBS7 symbols through pads, channel and far end. Eyes are read at the compression output. ngspice transients carry no noise, so zero errors over the compared symbols proves no low error rate.

The table gives each figure with the run that made it: the CI run of `.ci/run` on a clean clone of commit dca67ac (`signoff run signoff/lane.toml`, link bench at each corner).

| Figure | Typical | Slow | Fast | Specification | Source |
|---|---|---|---|---|---|
| Symbol errors | 0 | 0 | 0 | 0 | schematic |
| Symbols compared (of 168 sent) | 134 | 134 | 135 | ≥ 127 | schematic |
| Worst eye height, differential | 217.0 mV | 177.6 mV | 255.5 mV | ≥ 60 mV | schematic |
| Worst eye width | 0.531 UI | 0.516 UI | 0.531 UI | ≥ 0.30 UI | schematic |
| Level mismatch ratio | 0.956 | 0.934 | 0.974 | ≥ 0.93 (stretch 0.97) | schematic |
| Energy per bit | 10.7 pJ | 8.8 pJ | 13.0 pJ | ≤ 80 pJ at typical | schematic |
| Eye heights, bottom/middle/top | 217.0/236.3/227.4 mV | 177.6/197.8/195.4 mV | 255.5/274.7/257.2 mV | none | schematic |
| Latency, sampling phase | 11 UI, 0.719 UI | 11 UI, 0.438 UI | 11 UI, 0.906 UI | none | schematic |
| CPU time of the transistor lane | 7.3 min | 6.5 min | 8.7 min | none | schematic |

The specification judges eye height, width and level mismatch at the slow corner with an extracted serialiser; the serialiser is not drawn yet, so these are schematic figures. The level mismatch ratio at slow, 0.934, is only just above its limit. The bottom eye is the smallest at every corner; the first-cut table was worked out from the cursors of the typical channel path alone, and no training has levelled the eyes yet. The run uses a relative tolerance of 4e-3, which reads the worst eye about 5 mV lower than the default tolerance (`doc/notes/link-run-time.md`).

The eye below is the typical run of `make eye` at commit fd61bf9 (134 symbols compared, 7.6 CPU minutes for the transistor lane).

![Eye at the compression output, typical](doc/img/eye_typical.png)

The far end's V0 is 579.9 mV, measured on the untrained lane (reset table, typical) at commit 0e9a129 by the run that `make untrained` now makes. With that V0 the untrained top eye shrinks by 20.3 %, the middle by 7.6 % and the bottom by 1.2 % (`tests/test_far_end_shrink.py`, on the samples of that run).

## 3 Block benches

Each block has a plain ngspice testbench in `benches/`, run with `signoff sim signoff/lane.toml BENCH --corner C` on the schematic. The figures below are from the commit named beside each.

| Bench | Figure | Typical | Slow | Fast | Target | Commit |
|---|---|---|---|---|---|---|
| clkbuf_edge | 20–80 % rise / fall at pulse_gen | 46.0 / 39.4 ps | 55.1 / 49.0 ps | 39.5 / 33.7 ps | ≤ 60 ps | edbc431 |
| pulse_width | P0..P3 width (all four equal) | 497.7 ps | 495.4 ps | 495.7 ps | 500 ps | edbc431 |
| pulse_width | P against PB skew | 8.0 ps | 9.6 ps | 5.6 ps | none | edbc431 |
| div2_start | phase equal from both initial states | 1 | 1 | 1 | 1 | bb5fdb5 |
| div2_start | CLK250 rise to CK250A capture edge | 3.55 ns | 3.40 ns | 3.66 ns | 3.5 ± 0.3 ns | bb5fdb5 |
| div2_start | CK250B after CK250A | 1004 ps | 1002 ps | 1004 ps | 1000 ± 100 ps | bb5fdb5 |
| mux2_window | capture with data 0.5 ns before and after CKC | ok | ok | ok | ok | 83b994e |
| mux2_window | CKC to Y | 228 ps | 279 ps | 187 ps | ≤ 300 ps | 83b994e |
| ser4_slots | slot width spread, no mismatch | 0.19 ps | 0.27 ps | 0.13 ps | ≤ 20 ps | 8195a5f |
| leg_drive | 32-unit leg resistance | 198.4 Ω | 235.3 Ω | 168.0 Ω | 198.4 Ω | a5e8785 |
| leg_drive | smallest resistor share of a leg | 0.814 | 0.789 | 0.810 | ≥ 0.75 | a5e8785 |
| pad_cap | pad_esd capacitance at mid-rail | 199.9 fF | 228.2 fF | 173.4 fF | 200 ± 20 fF | a5e8785 |
| segment_skew | skew across the eight weights | 0.28 ps | 0.51 ps | 0.89 ps | ≤ 10 ps | a5e8785 |
| segment_skew | TXP against TXN | 6.7 ps | 16.2 ps | 9.1 ps | ≤ 10 ps | a5e8785 |

The TXP against TXN skew misses its design target at slow, see `doc/notes/segment-txp-txn-skew.md`. The slot and pulse spreads were run without mismatch; the specification's slot-spread row needs the slots bench with mismatch, which is not built yet.

The channel (`board/channel.spice`) loses 8.00 dB at 1 GHz between 50 Ω terminations (4.92 dB skin, 2.99 dB dielectric), with 1.00 ns of delay. Its transient pulse response agrees with an inverse FFT of its S21 within 0.016 % of the peak (`tests/test_channel.py`).

![Channel loss](doc/img/channel_loss.png)

## 4 Use

The tools are on the machine: ngspice 45, xschem, Icarus and the SKY130 kit under `$PDK_ROOT`, with Python 3 (numpy, matplotlib, pytest). `.ci/run` installs the Python packages from `requirements.txt`.

Run the whole transistor lane at typical and draw its eye at the compression output into `doc/img/eye_typical.png`:

    make eye

Pass the tests and the sign-off:

    make check

## 5 Sign-off

The project needs `signoff`, the sign-off tool installed on the machine; it is not part of this repository. `make check` ends with `signoff run signoff/lane.toml`, which runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/lane.limits.toml`. Only a last line of SIGNOFF PASS is signed off. Rows that are not met yet, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## 6 Open items

The lane runs the first-cut table from the table builder, not codes trained by the logic and firmware on the model. The logic, the real-number model, the training firmware, the slots bench with mismatch, the stock flow, the layout of pulse_gen and ser4, the four planted faults, the training sweep and the datasheet are not built yet; each is listed in `signoff/pending`.
