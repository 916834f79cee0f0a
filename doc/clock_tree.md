# aster-lane 250 MHz latch clock tree

## 1 Design

div2 drives four 250 MHz lines across the segment row: CK250A and CK250AB (capture of all 32 latch muxes, select of streams 0 and 1) and CK250B and CK250BB (select of streams 2 and 3). Each line is about 1 mm long and carries one tap in each of the eight segments. In each segment a ck250buf pair takes both lines of a pair and drives the segment's own pins over about 150 µm of local route. The B pair also drives ck250load, a dummy of four capture pins, so every local net carries the same load behind the same stage.

```
div2 ─► CK250A, CK250AB ══ 1 mm ══╦═ seg 0 ─► ck250buf ─► 4 CKC + 2 CKS, 4 CKCB + 2 CKSB
                                  ╚═ ...  (eight taps)
div2 ─► CK250B, CK250BB ══ 1 mm ══╦═ seg 0 ─► ck250buf ─► 2 CKS + 2 CKSB, ck250load
                                  ╚═ ...
```

The tree keeps the number of gates from the divider's flip-flops to the pins that the lane had before it. Every extra stage moves the select edges later against the serialiser pulses, and the mux outputs already changed late in their windows. Three changes hold the stage count.

- ck250buf is a single inverting stage fed from the crossed line. OUT is driven from CKB and OUTB from CK, so OUT follows CK. A weak cross-coupled pair between OUT and OUTB pulls the two crossings together.
- div2's last driver stage is gone. Its former stage-2 inverters drive the lines, CK250A from the complement tap and CK250AB from the true tap, so the polarity at the pins is unchanged.
- div2's clock inputs lost two inverters. cp comes from the input inverter and cn straight from the pin, which takes about 80 ps out of every CK250 edge at typical.

The divider's CK250B and CK250BB dummies (96 fF) are removed, because every line now carries the same eight taps. CLK250 and CLK125 leave through the same flip-flops, so they move with the CK250 edges. Their long-channel delay chains were lengthened (L from 0.40 to 0.47 µm) to centre CLK250 to capture.

## 2 Stages and sizes

The sizes below are those of the schematics. Widths are in µm at L = 0.15 µm unless stated.

| Device | W (n / p) | Reason |
|---|---|---|
| ck250buf MNA, MPA and MNB, MPB | 8 / 24, two fingers | 20-80 % edge under 100 ps at slow into about 110 fF, P/N 3 balances the rising and falling crossings |
| ck250buf MNKA, MPKA and MNKB, MPKB | 2 / 4.5 | a quarter of the driver, pulls the two crossings together at some cost in delay and current (section 7) |
| ck250load MNC, MPC (CK) | 4.70, L = 1 | charge of four CKC pins (52.4 fF) |
| ck250load MNCB, MPCB (CKB) | 5.02, L = 1 | charge of four CKCB pins (56.0 fF) |
| div2 fa_dt, fa_dc and fb_dt, fb_dc | 16 / 38, four fingers | 1 mm line and eight ck250buf inputs, about 600 fF |
| div2 fa_tt, fb_tt | 1.925 / 4.2 | true tap, one stage ahead of the complement |
| div2 fa_tc, fb_tc | 3 / 6.6 | complement tap, sized with the true tap so the lines cross together |
| div2 fd_d0 to fd_d3 and fc_d0 to fc_d3 | 0.42 / 0.84, L = 0.47 | CLK250 to capture near 3.5 ns |

## 3 Loads

The loads follow from the pin count of one segment and the drawn mux2_latch's extracted pins (13.1 fF CKC, 14.0 fF CKCB, 9.1 fF CKS, 9.2 fF CKSB). The table lists them for one segment.

| Net | Pins | Pin load | Local route (150 µm, estimate) | Dummy |
|---|---|---|---|---|
| local A | 4 CKC + 2 CKS | 70.6 fF | 30 fF, 15 Ω | none |
| local AB | 4 CKCB + 2 CKSB | 74.4 fF | 30 fF, 15 Ω | none |
| local B | 2 CKS | 18.2 fF | 30 fF, 15 Ω | ck250load CK (52.4 fF) |
| local BB | 2 CKSB | 18.4 fF | 30 fF, 15 Ω | ck250load CKB (56.0 fF) |
| each global line | 8 ck250buf inputs | about 55 fF each | 200 fF, 100 Ω (1 mm) | none |

spice/segment.spice holds the local clocks as segment_clocks, with a parameter copies that lets one instance stand in for several identical segments. Every bench that holds a 250 MHz line takes its loads from segment_clocks and from the drawn mux2_latch cells, never from a lumped capacitor. All eight taps hang at the far end of each 1 mm line, which is the slowest arrangement.

## 4 Results

The figures below come from `signoff sim signoff/lane.toml ck250_tree --corner typical|slow|fast` on commit d968fdc. The ck250_tree bench drives the four phases through 50 Ω with 50 ps edges into the clock buffers, and holds the pulse generator, div2 with its dummy, the 1 mm lines, one whole segment (local clocks, four drawn mux2_latch cells and the drawn ser4) and the other seven as one seven-fold chain. Y is read at the mux outputs of that segment and P0 at the ser4 input after its 250 µm route. The latch data make every Y rise and fall once on each select edge over four cycles.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| CK180 to the farthest CKC pin (ck250_delay_ps) | 545 ps | 681 ps | 441 ps |
| 20-80 % rise / fall, local A | 69.5 / 64.3 ps | 80.5 / 76.9 ps | 62.0 / 55.5 ps |
| 20-80 % rise / fall, local B | 71.2 / 67.6 ps | 82.5 / 81.1 ps | 63.3 / 58.7 ps |
| CK250B after CK250A at the pins | 1001.9 ps | 1002.6 ps | 1001.7 ps |
| AB against A, at A rising / falling | 6.3 / -2.0 ps | 11.3 / -4.4 ps | 6.1 / -2.1 ps |
| BB against B, at B rising / falling | 3.7 / 1.3 ps | 8.2 / -1.0 ps | 4.0 / 1.1 ps |
| local stage, tap to pin, A / B | 81.8 / 85.8 ps | 102.0 / 106.9 ps | 59.0 / 62.6 ps |
| Y of streams 0, 1 after P0 (window 1.0 to 2.0 ns) | 1.470 to 1.550 ns | 1.594 to 1.704 ns | 1.374 to 1.435 ns |
| Y of streams 2, 3 after P0 (window 0 to 1.0 ns) | 0.460 to 0.555 ns | 0.582 to 0.712 ns | 0.365 to 0.440 ns |
| spare to the window, streams 0, 1 / 2, 3 | 450 / 445 ps | 296 / 288 ps | 374 / 365 ps |
| supply current of the eight segments' local clocks | 2.17 mA | 2.04 mA | 2.37 mA |
| energy of the local clocks per 250 MHz cycle | 15.6 pJ | 14.0 pJ | 17.9 pJ |
| supply current of div2 | 1.48 mA | 1.40 mA | 1.58 mA |
| worst local pin level during reset | 6 mV | 9 mV | 5 mV |

A positive skew means the complement crosses after the true net. At capture CKCB therefore falls at most 11 ps after CKC rises, at slow. The charge-equal dummy leaves the B stage about 4 ps slower than the A stage at every corner, which CK250B after CK250A includes.

The mux outputs change 10 and 8 ps after the window centres at typical, 149 and 147 ps after them at slow and 96 and 98 ps before them at fast. The whole select path scales with the corner more than the pulse path does, so no fixed phase centres all three corners. The spare to the nearer window edge is at least 288 ps at every corner, against the 150 ps that the architecture requires.

The local clocks of the eight segments draw 15.6 pJ per 250 MHz cycle at typical, 0.98 pJ per bit at 4 Gb/s. div2 draws 1.48 mA at typical with the tree. A scratch deck of the same circuit with the divider of 09203f4 and the drawn pins hung directly on the lines, not kept in the project, drew 1.81 mA.

## 5 The lane with the tree

The whole transistor lane was run with the tree with `signoff sim signoff/lane.toml link --corner C -j 1`, at typical on commit d968fdc and at slow and fast on commit ab741ed, whose lane is the same. The table compares each corner with the datasheet's figures of the lane before the tree (CI run of f7e8a45), before / with.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| symbol errors in 134 compared | 0 / 0 | 0 / 0 | 0 / 0 |
| eye height | 228.9 / 228.7 mV | 199.6 / 197.3 mV | 256.9 / 257.3 mV |
| eye width | 0.547 / 0.547 UI | 0.547 / 0.547 UI | 0.547 / 0.531 UI |
| level mismatch ratio | 0.9923 / 0.9938 | 0.9845 / 0.9807 | 0.9818 / 0.9834 |
| energy per bit | 11.60 / 12.35 pJ | 9.67 / 10.30 pJ | 14.02 / 14.89 pJ |
| model error | 1.1 / 3.0 % | 0.3 / 4.3 % | 3.1 / 3.4 % |
| latency, sampling phase | 11 UI, 0.922 / 11 UI, 0.828 UI | 11 UI, 0.703 / 11 UI, 0.563 UI | 12 UI, 0.062 / 11 UI, 0.984 UI |

The lane itself took 7.8, 8.0 and 11.2 CPU minutes at typical, slow and fast on this machine, which other runs shared.

At typical the tree adds 0.75 pJ per bit, close to the 0.98 pJ of the local clocks less the 0.15 pJ that div2 saves. The model bench at typical (`signoff sim signoff/lane.toml model --corner typical`, commit d968fdc) reads CLK250 to capture at the local pin 3.547 ns in its timing block run, a slot latency of 4.25 ns and a model latency of 11 UI with 0 errors in 145 symbols. The slots bench at slow with its ten mismatch samples (`signoff sim signoff/lane.toml slots --corner slow -j 2`, commit d968fdc) reads slot_spread from 0.0085 to 0.0507 UI, against 0.0497 UI in the datasheet and 0.08 UI allowed.

## 6 Start-up

While RST_N is low, div2 holds CK250A and CK250B low and their complements high. ck250buf keeps the polarity of each pair, so every capture pin is low and every CKCB pin high through reset. ck250_tree reads every local net within 9 mV of its rail from 0.05 ns to the release, and div2_start shows that both initial states of every flip-flop give the same phase. Reset release at other phases has not been simulated.

## 7 Benches

The benches below hold a 250 MHz line. Each takes the lines' loads from segment_clocks and the drawn mux2_latch cells.

| Bench | Load on the lines |
|---|---|
| ck250_tree | one whole segment and a seven-fold chain of the rest, with ser4 |
| div2_start | an eight-fold chain of segment_clocks and mux2_latch at the far end of each line, two dividers |
| slots, rail_clocks | the measured segment and a seven-fold chain of the rest, as in tx_analog |
| blocks/timing | an eight-fold chain of segment_clocks and mux2_latch, capture read at the local pin |
| segment_skew | eight segments from spice/segment.spice behind 100 Ω and the 1 mm line |
| mux2_window | its own segment's segment_clocks with the four cells, and the other seven as one seven-fold segment_clocks with their pins from the pin count |
| retime_window | the shifted domain's own segment and a seven-fold segment_clocks with seven-fold mux2_latch cells |

The rail bench, which replays the current of rail_clocks, and segment_skew were run with the tree on commit ab741ed, rail at slow and segment_skew at slow and fast on e6832e1 with the same benches. The table compares them with the datasheet's figures before the tree.

| Figure | Run | Before the tree | With the tree |
|---|---|---|---|
| rail_droop, typical | `signoff sim signoff/lane.toml rail --corner typical` | 37.1 mV | 41.4 mV |
| rail_droop, slow | `signoff sim signoff/lane.toml rail --corner slow` | 32.5 mV | 36.4 mV |
| rail_droop, fast | `signoff sim signoff/lane.toml rail --corner fast` | 45.0 mV | 49.86 mV |
| rail_peak, typical / slow / fast | the same runs | 22.8 / 19.8 / 26.1 mV | 24.0 / 21.3 / 28.0 mV |
| clock and serialiser current, typical / slow / fast | the same runs | 6.74 / 6.41 / 7.18 mA | 8.40 / 7.96 / 9.01 mA |
| skew across the eight weights, typical / slow / fast | `signoff sim signoff/lane.toml segment_skew --corner C` | 0.20 / 0.55 / 0.71 ps | 0.20 / 0.54 / 0.71 ps |
| TXP against TXN, typical / slow / fast | the same runs | 6.59 / 11.36 / 10.05 ps | 6.11 / 11.49 / 10.07 ps |

The tree's current leaves rail_droop at fast 0.14 mV inside its 50 mV limit. The cross-coupled pair in ck250buf is the part of the tree that can give current back. Scratch decks of the ck250_tree circuit at fast, not kept in the project, drew 2.45 mA in the local clocks with the pair at 2 / 4.5 µm, 2.17 mA with it at 1 / 2.25 µm (and the drivers' p at 26 µm) and 1.88 mA without it. AB against A at A's rise read 7.9, 10.6 and 10.9 ps at fast, and 15.8 ps at slow with the smaller pair, so the pair was kept at full size. Not run on this design: mismatch of the tree, the crossed and fast_hot corners, reset release at other phases and a drawn ck250buf.
