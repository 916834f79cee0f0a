# aster-lane

aster-lane is a 2 GBd PAM4 transmitter slice (4 Gb/s) in SKY130 at 1.8 V ± 5 % from 0 to 85 °C, for the host side of a short-reach optical module. It takes 32-bit words at 125 MHz to a differential pad pair. A 64-entry look-up table, addressed by three successive symbols, pre-compensates both the 8 dB loss of the board channel and the compression of the module's modulator driver. The analog path interleaves the codes twice, 2:1 in latch muxes and 4:1 in pulse-gated serialisers, and drives one source-series-terminated DAC of 127 units (50 Ω) per pad.

## 1 Block diagram

Every block left of the pads is transistors, and the logic is SystemVerilog. The package, the channel and the far end belong to the testbench.

```
word[31:0] ─► lane_logic: PRBS7Q or word ─► 16 lookups ─► segments ─► ser2 ═ SEG[63:0] (250 MHz) ═╗
  125 MHz      APB registers, shadow and live tables, training sequencer, PRBS checker     ║
                                                                                           ▼
CK0/90/180/270 ─► 4 clkbuf ─► pulse_gen ─► 8 ser4 ◄── 32 mux2_latch ◄──────────────────────╝
     500 MHz          └─► div2 (reset) ─► CK250A/B to the latch muxes, CLK250 and CLK125 to the logic
8 ser4 ─► 16 predrv ─► 16 sst_leg ─► TXP/TXN (pad_esd, 200 fF) ─► channel (8 dB at 1 GHz) ─► far end (150 fF, 100 ohm, cubic compression)
decap (487 pF, damped) across the IP rail, fed through 1 nH and 0.1 ohm in each of VDD and VSS
```

The leaf cells are xschem schematics in `cells/`. pulse_gen and ser4 are also drawn in Magic by the scripts in `layout/`, and their extracted netlists (capacitance only) stand in every bench and in every segment of the lane. The levels above the leaf cells (`spice/segment.spice`, `spice/tx_analog.spice`) are hand-written SPICE with estimated wire loads for the routes between blocks, none of which is drawn yet. The logic is in `rtl/`, the real-number model around it in `model/`, the C table builder and training firmware in `fw/`, and the logic's testbenches in `tb/`. The bench channel and far end are in `board/`.

## 2 Logic and training

lane_logic takes 32-bit words at 125 MHz (or its own PRBS7Q), looks up 16 symbols a word in the live table, splits each code into the eight DAC segments and hands 64 SEG bits per 250 MHz cycle to tx_analog. While CTRL.enable is low, SEG carries the mid code (63 on TXP, 64 on TXN). A table is written to the shadow copy over APB and goes live on commit, at a word boundary, so no word mixes two tables. The registers are listed below.

| Offset | Name | Fields |
|---|---|---|
| 0x000 | CTRL | enable [0], prbs_select [1], train_start [2], commit [3], train_done [4], abort [5]; bits 2 to 5 are write-1 pulses |
| 0x004 | STATUS | busy [0], window_done [1], trained [2], timeout [3], state [7:4] |
| 0x008 | WINDOW | report window in words, default 256 |
| 0x00C | STEP_TIMEOUT | words allowed for one firmware step, default 4096 |
| 0x010 | WATCHDOG | words allowed to a trained table, default 125,000 |
| 0x014 | WORDS | words since reset release |
| 0x018 | PRBS_ERRORS | checker symbol errors on rx_symbols, cleared on write |
| 0x100–0x1FC | TABLE[0..63] | shadow table, code[6:0] |
| 0x200–0x2FC | LIVE[0..63] | live table, read only |

Training starts from the reset table (plain PAM4). The firmware sets enable and prbs_select, writes train_start and then repeats one step until the targets are met: the far end reports the mean of y at the sampling instant for each of the 64 {pre, main, post} patterns of the sent symbols over one window, the firmware fits the polynomial's linear taps, main-symbol cubic and even terms to it, builds the table, writes the shadow and commits. It stops with train_done once the level mismatch ratio is at least 0.97 and the residual ISI is within a fifth of the mean eye. A step that is not serviced within STEP_TIMEOUT, or training that runs past WATCHDOG, sets STATUS.timeout and leaves the last committed table live. WORDS and the watchdog count from reset release, and each train_start restarts the watchdog and clears the time-out flag. The level report stands for the module's management interface and is read through a DPI call.

The model wraps the real lane_logic and firmware in Verilator. leg_rn holds each weight's pull-up and pull-down resistance, delay and edge, ser_rn the four slot start times, channel_rn the step response of pads, channel and termination, and far_end_rn the compression y = x − k·max(x + V0, 0)³ with k = c / (8.444·V0²), a sampler at the best phase, the decisions fed back to rx_symbols and the level report. Every parameter comes from ngspice block runs of the leaf cells at the bench's corner, made afresh by each run (`benches/blocks/`).

The margin printed as margin_mv is the model's estimate for the worst eye at a symbol error rate of 1e-12, with 1 mV rms noise and 4 ps rms random jitter. For the eye between levels i and i + 1 with threshold d_i, h_i is the smaller distance from d_i to the nearest sample of either level at the sampling instant, s_i the largest |dy/dt| of those symbols there, and the margin is h_i − 7.03·sqrt((1 mV)² + (s_i·4 ps)²). It is an estimate under those assumptions, not a measured error rate.

## 3 Results

The lane carries 168 Gray-coded PRBS7 symbols through the whole transistor lane, the package model, pads, channel and far end, on the SEG words that the real lane_logic produced with the table that the firmware trained on the model at the same corner. pulse_gen and ser4 are the extracted netlists of their drawn cells (capacitance only), in every segment. The other leaf cells are schematics. Symbols are compared from the 24th on, and eyes are read at the compression output. ngspice transients carry no noise, so zero errors over the compared symbols proves no low error rate. The figures in this section come from one run of `.ci/run` on a clean clone of commit 0dafecc (empty HOME, 8 cores), which ran `signoff run` whole on both configurations. The table below gives the link bench's figures.

| Figure | Typical | Slow | Fast | Specification | Source |
|---|---|---|---|---|---|
| Symbol errors | 0 | 0 | 0 | 0 | transistors, extracted pulse_gen and ser4 |
| Symbols compared (of 168 sent) | 134 | 134 | 134 | ≥ 127 | same |
| Worst eye height, differential | 229.0 mV | 194.5 mV | 256.6 mV | ≥ 60 mV | same |
| Worst eye width | 0.547 UI | 0.547 UI | 0.547 UI | ≥ 0.30 UI | same |
| Level mismatch ratio | 0.996 | 0.977 | 0.988 | ≥ 0.93 (stretch 0.97) | same |
| Energy per bit | 11.2 pJ | 9.2 pJ | 13.5 pJ | ≤ 80 pJ at typical | same |
| Model eye error against transistors | 4.2 % | 3.8 % | 3.6 % | ≤ 20 % | model against transistors |
| Eye heights, bottom/middle/top | 229.0/229.8/231.0 mV | 194.5/197.6/205.1 mV | 256.6/264.6/258.2 mV | none | transistors |
| Model eye heights, same symbols | 236.1/239.5/232.3 mV | 200.2/205.1/207.9 mV | 263.6/274.1/262.0 mV | none | model |
| IP rail, lowest and highest | 1.769 to 1.811 V | 1.684 to 1.717 V | 1.857 to 1.902 V | none | transistors |
| Latency, sampling phase | 11 UI, 0.859 UI | 11 UI, 0.609 UI | 11 UI, 0.984 UI | none | transistors |
| CPU time of the transistor lane | 14.1 min | 13.0 min | 15.5 min | none | transistors |

The specification judges eye height, width and level mismatch at the slow corner, and the slot spread, with an extracted serialiser, and these figures are on the extracted pulse_gen and ser4. The level mismatch ratio now meets its stretch goal of 0.97 at every corner. The model reads every eye higher than the transistors, by 4.2 % at most (typical). It takes an ideal supply, while the rail at the IP sags 26 to 33 mV under the package. The run uses a relative tolerance of 4e-3 (`doc/notes/link-run-time.md`).

The model bench trains from reset at each corner and measures the model's own eyes over the same 168-symbol sequence. Its figures are listed below.

| Figure | Typical | Slow | Fast | Specification | Source |
|---|---|---|---|---|---|
| Word clocks from reset release to trained | 1194 | 1194 | 1194 | ≤ 125,000 | model |
| Trained flag, no time-out | 1 | 1 | 1 | 1 | model |
| Training iterations | 3 | 3 | 3 | none | model |
| Eye heights, bottom/middle/top | 236.1/239.5/232.3 mV | 200.2/205.1/207.9 mV | 263.6/274.1/262.0 mV | none | model |
| Level mismatch ratio | 0.984 | 0.979 | 0.983 | none | model |
| Margin of the worst eye at 1e-12, 1 mV and 4 ps rms | 85.4 mV | 71.2 mV | 99.7 mV | ≥ 25 mV (stretch) | model estimate |
| CPU time, block runs and model | 0.9 min | 0.8 min | 0.9 min | none | transistors, model |

The training trace below is the training from reset at typical that the link bench ran on the model in a CI run of commit 67f7a76, a run that was stopped later for another reason (level mismatch ratio and worst eye from the firmware's own reports, three iterations). `make trace` draws it afresh.

![Training on the model, typical](doc/img/training_typical.png)

The slots bench holds the slot_spread row (at most 0.08 UI with 10 mismatch samples a corner), on the extracted pulse_gen and ser4. The worst of the 10 samples was 0.0191, 0.0253 and 0.0132 UI at typical, slow and fast, inside the plan's design target of 0.04 UI. Its IP rail, with every segment toggling at every unit interval, reached 1.743 to 1.813 V, 1.662 to 1.722 V and 1.825 to 1.901 V over the ten samples, more than the plan's 50 mV under the supply at typical and fast (pending `rail-slots`).

The logic bench ran seven cases with no failure, and the Icarus reset test found no output bit unknown after reset. Training from the reset table took 1194 word clocks at 8 dB and at 10 dB, a calibration with a frozen report ended with the time-out flag and the last committed table live, the table for taps [-0.125, 1, -0.0625] read back equal to the C builder, one injected far-end error was counted once, a commit landing mid-word switched tables only at a word boundary, and training started after 125,000 words completed while an unserviced one timed out 125,006 words after its train_start.

The drawn cells are judged by `signoff/serialiser.toml` on their extracted netlists. The table below gives its figures.

| Figure | Typical | Slow | Fast | Specification |
|---|---|---|---|---|
| pulse_spread, spread of the four pulse widths (pulse_width) | 0.058 ps | 0.073 ps | 0.046 ps | ≤ 40 ps |
| P0 width, P against PB skew (pulse_width) | 493.4 ps, 6.5 ps | 489.9 ps, 5.3 ps | 491.4 ps, 4.5 ps | none |
| ser4_slot_spread, spread of the four slot widths at Q (ser4_slots) | 0.026 ps | 0.085 ps | 0.018 ps | ≤ 40 ps |
| Q against QB skew, Q rise and fall (ser4_slots) | 0.8 ps, 45.3/41.3 ps | 6.2 ps, 58.9/51.2 ps | 5.8 ps, 36.8/34.7 ps | none |

DRC found no error in the kit's KLayout deck or in Magic's full rules, and LVS matched both cells. pulse_gen is 85.2 × 19.6 µm (1670.3 µm²) with 375.6 fF of extracted wiring capacitance, and ser4 is 30.0 × 30.0 µm (899.3 µm²) with 161.5 fF. The layout scripts and their symmetry are described in `doc/notes/layout-pulse_gen.md` and `doc/notes/layout-ser4.md`, and the plots below come from `make layout-png`.

![pulse_gen layout](doc/img/layout_pulse_gen.png)

![ser4 layout](doc/img/layout_ser4.png)

The CI run took 21 min 35 s of wall time and 97.0 CPU minutes (user) on 8 cores. The pytest suite (283 tests) passed, the lane ended SIGNOFF OPEN with only the stock flow's three rows open and both of its faults caught, and the serialiser ended SIGNOFF PASS with both of its faults caught.

The eye below is the typical run of `make eye` with trained codes at commit 748a832, the first commit with the drawn cells in the lane. It reads 229.0, 230.5 and 230.8 mV (bottom, middle, top). The predriver trim of commit 688ce11 and the clkbuf widening of commit 0dafecc came after it.

![Eye at the compression output, typical](doc/img/eye_typical.png)

The far end's V0 is 579.9 mV, measured on the untrained lane (reset table, typical) at commit 0e9a129. `make untrained` repeats that run through the lane script. With that V0 the untrained top eye shrinks by 20.3 %, the middle by 7.6 % and the bottom by 1.2 % (`tests/test_far_end_shrink.py`, on the samples of that run).

## 4 Block benches

Each block has a plain ngspice testbench in `benches/`, run with `signoff sim signoff/lane.toml BENCH --corner C`. The figures below are from the run named beside each. Runs from commit 748a832 on simulate pulse_gen and ser4 as their extracted cells, and earlier ones used their schematics.

| Bench | Figure | Typical | Slow | Fast | Target | Commit |
|---|---|---|---|---|---|---|
| clkbuf_edge | 20–80 % rise / fall at pulse_gen | 48.1 / 41.0 ps | 57.2 / 51.0 ps | 41.5 / 35.1 ps | ≤ 60 ps | 0dafecc |
| pulse_width | P0 width (spread of the four under 0.1 ps) | 493.4 ps | 489.9 ps | 491.4 ps | 500 ps | CI of 0dafecc |
| pulse_width | P against PB skew | 6.5 ps | 5.3 ps | 4.5 ps | none | CI of 0dafecc |
| div2_start | phase equal from both initial states | 1 | 1 | 1 | 1 | bb5fdb5 |
| div2_start | CLK250 rise to CK250A capture edge | 3.55 ns | 3.40 ns | 3.66 ns | 3.5 ± 0.3 ns | bb5fdb5 |
| div2_start | CK250B after CK250A | 1004 ps | 1002 ps | 1004 ps | 1000 ± 100 ps | bb5fdb5 |
| mux2_window | capture with data 0.5 ns before and after CKC | ok | ok | ok | ok | 83b994e |
| mux2_window | CKC to Y | 228 ps | 279 ps | 187 ps | ≤ 300 ps | 83b994e |
| ser4_slots | slot width spread, no mismatch | 0.026 ps | 0.085 ps | 0.018 ps | ≤ 20 ps | CI of 0dafecc |
| leg_drive | 32-unit leg resistance | 198.4 Ω | 235.3 Ω | 168.0 Ω | 198.4 Ω | a5e8785 |
| leg_drive | smallest resistor share of a leg | 0.814 | 0.789 | 0.810 | ≥ 0.75 | a5e8785 |
| pad_cap | pad_esd capacitance at mid-rail | 199.9 fF | 219.6 fF | 180.6 fF | 200 ± 20 fF | e7e8c91 |
| segment_skew | skew across the eight weights | 0.19 ps | 0.53 ps | 0.72 ps | ≤ 10 ps | 688ce11 |
| segment_skew | TXP against TXN | 2.9 ps | 7.9 ps | 5.7 ps | ≤ 10 ps | 688ce11 |

The segment_skew figures of commit 688ce11 were run on a copy of its predecessor with the predriver trim applied, which is the circuit that 688ce11 commits (`doc/notes/segment-txp-txn-skew.md`). The block benches were also run at four crossed corners outside CI (`make crossed`), and `doc/crossed_corners.md` holds that table.

Each pad carries two kit ESD diodes drawn as arrays of 0.45 µm islands, 151.2 µm of junction perimeter from the pad to VSS and 1272.6 µm from VDD to the pad, with no MIM capacitor (`doc/notes/pad-esd-stripes.md`). They are the IP's secondary protection. The pad ring's rail clamp, outside this IP, takes a zap to the other rail and must sink 1.33 A at its peak for 2 kV HBM (2 kV through 1.5 kΩ). The diodes carry that current forward at under 10 mA per µm of perimeter. The kit's diode models carry no failure current, so no bench checks these figures.

The IP rail is decoupled by twelve decap slices of 40.6 pF (487 pF of thin-oxide MOS gates behind 0.5 Ω of poly damping in all, `doc/notes/decap-rail.md`). The link and slots benches feed the IP through 1 nH and 0.1 Ω in each of VDD and VSS, with the bench's own sources on their own supply, and print the rail's lowest and highest voltage at the IP.

The channel (`board/channel.spice`) loses 8.00 dB at 1 GHz between 50 Ω terminations (4.92 dB skin, 2.99 dB dielectric), with 1.00 ns of delay. Its transient pulse response agrees with an inverse FFT of its S21 within 0.016 % of the peak (`tests/test_channel.py`).

![Channel loss](doc/img/channel_loss.png)

## 5 Use

The tools are on the machine: ngspice 45, xschem, Magic, KLayout, Verilator, Icarus, Yosys and the SKY130 kit under `$PDK_ROOT`, with Python 3 (numpy, matplotlib, pytest). `.ci/run` installs the Python packages from `requirements.txt`. The make targets are listed below.

| Target | What it does |
|---|---|
| `make` | netlists the leaf cells, builds the table builder and the Verilator model with the firmware (`build/tb/lane_tb`) |
| `make layout` | draws pulse_gen and ser4 with Magic in batch into `build/layout/` |
| `make layout-png` | plots both drawn cells with KLayout into `doc/img/layout_pulse_gen.png` and `doc/img/layout_ser4.png` |
| `make check` | the tests, then `signoff run` on `signoff/lane.toml` and `signoff/serialiser.toml` side by side |
| `make lint synth reset-test seg-check` | Verilator lint, Yosys synthesis with the latch check, the Icarus reset test, and SEG against the C table builder |
| `make logic` | the logic bench's cases on the nominal model |
| `make eye` | the whole transistor lane at typical with trained codes, and its eye into `doc/img/eye_typical.png` |
| `make untrained` | the transistor lane at typical on the reset table, for the far end's V0 |
| `make trace` | training from reset on the model at typical, and its trace into `doc/img/training_typical.png` |
| `make crossed` | the block benches at the crossed corners, outside CI |

## 6 Sign-off

The project needs `signoff`, the sign-off tool installed on the machine; it is not part of this repository. `make check` ends with `signoff run` on two configurations. `signoff/lane.toml` (kind models) runs the lane's benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/lane.limits.toml`. `signoff/serialiser.toml` (kind analog) holds the drawn pulse_gen and ser4 to zero DRC errors in the kit's KLayout deck and in Magic's full rules, to an LVS match with their schematics, and to the two rows of `signoff/serialiser.limits.toml` on their extracted netlists. Both runs start together, and the serialiser's log is printed after the lane's verdict. Only a last line of SIGNOFF PASS is signed off. The benches that carry rows are listed below.

| Configuration | Bench | Runs | Rows |
|---|---|---|---|
| lane | link | block runs, training on the model, the whole transistor lane with the trained SEG words, eyes, errors, energy, rail, model comparison | prbs_errors_typical, prbs_errors, prbs_symbols, eye_height, eye_width, level_mismatch, energy, model_agreement |
| lane | model | block runs and training from reset on the model | training_time, training_done, margin_stretch |
| lane | slots | clock buffers, dividers, pulse generator, serialiser, predrivers and legs into 100 Ω with the package, 10 mismatch samples a corner | slot_spread |
| lane | logic | seven cases of lane_logic closed around the nominal model, and the Icarus reset test | logic_failures, logic_cases, reset_unknowns |
| serialiser | pulse_width | the four clock buffers into the extracted pulse_gen, loaded by eight ser4 | pulse_spread |
| serialiser | ser4_slots | the extracted ser4 on real pulse and data edges, loaded by two predrivers and their 32-unit legs | ser4_slot_spread |

Four faults are planted by signoff in a copy of the project, each a patch in `tests/faults/` that turns its item from passed to failed. In the lane, the SST leg's pull-up left at one slice fails training_done, and the watchdog counted from reset only fails logic_failures. In the serialiser, the pulse_gen layout script taking a path's clock track without wrapping the clock index, and the P2 pulse driver's pull-down left at the first stage's size in the pulse_gen schematic, each fail LVS of pulse_gen. The second of these aimed at slot_spread while the lane simulated the pulse_gen schematic. Now that the lane simulates the drawn cell, a schematic slip no longer reaches the lane's rows, and LVS is the check that catches it. Rows that are not met yet, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## 7 Open items

The stock flow and its slack rows, the training sweep, the jitter budget and the datasheet are not built yet. The latch mux's stored-level droop misses its design target, and so does the IP rail in the slots bench, where every segment toggles at every unit interval. Each is listed in `signoff/pending`. The routes between blocks, the other leaf cells and the lane's top level are not drawn yet and keep their estimated wire loads.
