# aster-lane

aster-lane is a 2 GBd PAM4 transmitter slice (4 Gb/s) in SKY130 at 1.8 V ± 5 % from 0 to 85 °C, for the host side of a short-reach optical module. It takes 32-bit words at 125 MHz to a differential pad pair. A 64-entry look-up table, addressed by three successive symbols, pre-compensates both the 8 dB loss of the board channel and the compression of the module's modulator driver. The analog path interleaves the codes twice, 2:1 in latch muxes and 4:1 in pulse-gated serialisers, and drives one source-series-terminated DAC of 127 units (50 Ω) per pad.

## 1 Design

The datasheet, `doc/datasheet.md`, describes the IP: its block diagram, pins, registers, training sequence, every specification row with its figure at each corner, and the budgets. The leaf cells are xschem schematics in `cells/`. pulse_gen and ser4 are also drawn in Magic by the scripts in `layout/`, and their extracted netlists (capacitance only) stand in every bench and in every segment of the lane. The levels above the leaf cells (`spice/segment.spice`, `spice/tx_analog.spice`) are hand-written SPICE with estimated wire loads for the routes between blocks, none of which is drawn yet. The logic is in `rtl/`, the real-number model around it in `model/`, the C table builder and training firmware in `fw/`, and the logic's testbenches in `tb/`. The bench channel and far end are in `board/`. The stock OpenROAD flow for the logic is in `flow/`, and the jitter budget in `budget/`.

## 2 Results

The figures below come from one run of `.ci/run` on a clean clone of commit fe030b3 (empty HOME, 8 cores), which ran `signoff run` whole on both configurations. The datasheet gives every row of the specification at each corner with its source, and the budgets.

| Figure | Typical | Slow | Fast | Specification | Source |
|---|---|---|---|---|---|
| Symbol errors of 134 compared (168 sent) | 0 | 0 | 0 | 0 | transistors |
| Worst eye height at the compression output | 230.2 mV | 194.5 mV | 258.0 mV | ≥ 60 mV | transistors |
| Worst eye width | 0.547 UI | 0.531 UI | 0.547 UI | ≥ 0.30 UI | transistors |
| Level mismatch ratio | 0.998 | 0.976 | 0.994 | ≥ 0.93, stretch 0.97 | transistors |
| Energy per bit | 11.2 pJ | 9.3 pJ | 13.6 pJ | ≤ 80 pJ at typical | transistors |
| Slot spread, worst of 10 mismatch samples | 0.028 UI | 0.036 UI | 0.020 UI | ≤ 0.08 UI | transistors |
| Word clocks to a trained table | 1194 | 1194 | 1194 | ≤ 125,000 | model |
| Margin of the worst eye at 1e-12 | 85.4 mV | 71.2 mV | 99.7 mV | ≥ 25 mV, stretch | model estimate |

pulse_gen and ser4 are the extracted netlists of their drawn cells in every segment of the lane, and the other leaf cells are schematics. Both stretch rows are met at every corner. The stock flow for the logic is built in `flow/` but does not close yet: after global routing setup slack read −0.07 ns at slow, and detailed routing has not ended without violations, so its three rows are open (datasheet section 15). The training sweep over 6 to 10 dB and 10 to 30 % compression trained at all nine points (`doc/sweep.md`), and the jitter budget leaves 0.378 UI of eye width at slow with 4 ps rms of random jitter (`doc/jitter_budget.md`).

## 3 Use

The tools are on the machine: ngspice 45, xschem, Magic, KLayout, Verilator, Icarus, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`, with Python 3 (numpy, matplotlib, pytest). `.ci/run` installs the Python packages from `requirements.txt`. Each target prints its stages, with the corner and the expected length of each transient, and ends quietly when it worked. The make targets are listed below, with their CPU time on this machine.

| Target | What it does | CPU time |
|---|---|---|
| `make` | netlists the leaf cells, builds the table builder and the Verilator model with the firmware (`build/tb/lane_tb`) | 1 min |
| `make check` | the tests, then `signoff run` on `signoff/lane.toml` and `signoff/serialiser.toml` side by side; this is what CI runs | 106 min |
| `make lint synth reset-test seg-check` | Verilator lint, Yosys synthesis with the latch check, the Icarus reset test, and SEG against the C table builder | 1 min |
| `make logic` | the logic bench's cases on the nominal model | 1 min |
| `make flow` | the stock OpenROAD flow on lane_logic at the slow and fast corners, with its slack and routing figures; it does not close yet | over 70 min wall on 2 threads |
| `make layout` | draws pulse_gen and ser4 with Magic in batch into `build/layout/` | 1 min |
| `make layout-png` | plots both drawn cells with KLayout into `doc/img/` | 1 min |
| `make eye CORNER=slow` | the whole transistor lane at one corner (typical by default) with trained codes, and its eye into `doc/img/eye_CORNER.png` | 15 min |
| `make trace` | training from reset on the model at typical, and its trace into `doc/img/training_typical.png` | 1 min |
| `make untrained` | the transistor lane at typical on the reset table, for the far end's V0 (`tests/cases/untrained_x.txt`) | 15 min |
| `make sweep` | training on the model over 6, 8 and 10 dB and 10, 20 and 30 % compression into `doc/sweep.md` | 13 min |
| `make jitter` | the slow-corner link, slots and segment_skew benches, then the jitter budget into `doc/jitter_budget.md` and the margin scan into `doc/img/bathtub_slow.png` | 35 min |
| `make crossed` | the block benches at the four crossed corners into `build/crossed/` | 100 min |
| `make datasheet RUN='CI run of COMMIT'` | rewrites the datasheet's generated tables from the last `make check` in this folder | seconds |

## 4 Sign-off

The project needs `signoff`, the sign-off tool installed on the machine; it is not part of this repository. `make check` ends with `signoff run` on two configurations. `signoff/lane.toml` (kind models) runs the lane's benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/lane.limits.toml`. `signoff/serialiser.toml` (kind analog) holds the drawn pulse_gen and ser4 to zero DRC errors in the kit's KLayout deck and in Magic's full rules, to an LVS match with their schematics, and to the two rows of `signoff/serialiser.limits.toml` on their extracted netlists. Both runs start together, and the serialiser's log is printed after the lane's verdict. Only a last line of SIGNOFF PASS is signed off. The benches that carry rows are listed below.

| Configuration | Bench | Runs | Rows |
|---|---|---|---|
| lane | link | block runs, training on the model, the whole transistor lane with the trained SEG words, eyes, errors, energy, rail, model comparison | prbs_errors_typical, prbs_errors, prbs_symbols, eye_height, eye_width, level_mismatch, energy, model_agreement |
| lane | model | block runs and training from reset on the model | training_time, training_done, margin_stretch |
| lane | slots | clock buffers, dividers, pulse generator, serialiser, predrivers and legs into 100 Ω with the package, 10 mismatch samples a corner | slot_spread |
| lane | logic | seven cases of lane_logic closed around the nominal model, and the Icarus reset test | logic_failures, logic_cases, reset_unknowns |
| lane | flow | the kit's stock OpenROAD flow on lane_logic, timed at the slow and fast corners with a 5 % derate | route_violations, setup_slack, hold_slack |
| serialiser | pulse_width | the four clock buffers into the extracted pulse_gen, loaded by eight ser4 | pulse_spread |
| serialiser | ser4_slots | the extracted ser4 on real pulse and data edges, loaded by two predrivers and their 32-unit legs | ser4_slot_spread |

Four faults are planted by signoff in a copy of the project, each a patch in `tests/faults/` that turns its item from passed to failed. In the lane, the SST leg's pull-up left at one slice fails training_done, and the watchdog counted from reset only fails logic_failures. In the serialiser, the pulse_gen layout script taking a path's clock track without wrapping the clock index, and the P2 pulse driver's pull-down left at the first stage's size in the pulse_gen schematic, each fail LVS of pulse_gen. The second of these aimed at slot_spread while the lane simulated the pulse_gen schematic. Now that the lane simulates the drawn cell, a schematic slip no longer reaches the lane's rows, and LVS is the check that catches it. Rows that are not met yet, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## 5 Open items

The routes between blocks, the leaf cells other than pulse_gen and ser4, and the lane's top level are not drawn, and keep their estimated wire loads. The logic is placed and routed by the stock flow for its slack and routing rows only, and its layout is not joined to the analog macro. The IP's ESD diodes carry no failure current in the kit's models, so no bench checks the protection. `signoff/pending` lists what is still open, and CI prints it.
