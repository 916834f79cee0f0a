# aster-lane

aster-lane is a 2 GBd PAM4 transmitter slice (4 Gb/s) in SKY130 at 1.8 V ± 5 % from 0 to 85 °C, for the host side of a short-reach optical module. It takes 32-bit words at 125 MHz to a differential pad pair. A 64-entry look-up table, addressed by three successive symbols, pre-compensates both the 8 dB loss of the board channel and the compression of the module's modulator driver, and firmware trains the table from the far end's level reports. The analog path interleaves the codes twice, 2:1 in latch muxes and 4:1 in pulse-gated serialisers, and drives one source-series-terminated DAC of 127 units (50 Ω) per pad.

## 1 Block diagram

Every block left of the pads is transistors, and the logic is synthesisable SystemVerilog.

```
word[31:0] ─► lane_logic: PRBS7Q or word ─► 16 lookups ─► segments ─► ser2 ═ SEG[63:0] (250 MHz) ═╗
  125 MHz      APB registers, shadow and live tables, training sequencer, PRBS checker     ║
                                                                                           ▼
CK0/90/180/270 ─► 4 clkbuf ─► pulse_gen ─► 8 ser4 ◄── 32 mux2_latch ◄──────────────────────╝
     500 MHz          └─► div2 (reset) ─► CK250A/B to the latch muxes, CLK250 and CLK125 to the logic
8 ser4 ─► 16 predrv ─► 16 sst_leg ─► TXP/TXN (pad_esd) ─► channel (8 dB at 1 GHz) ─► far end (compression)
decap across the IP rail, fed through the package's 1 nH and 0.1 Ω in each of VDD and VSS
```

The datasheet, `doc/datasheet.md`, gives the pins, registers, training sequence, every row of the specification at each corner with its source, the output at the pad, the budgets and the drawn cells. pulse_gen, ser4, mux2_latch and pad_esd are drawn in Magic by the scripts in `layout/`, and their extracted netlists (capacitance only) stand in every bench and every segment of the lane. The other leaf cells are xschem schematics in `cells/`, and the levels above them (`spice/segment.spice`, `spice/tx_analog.spice`) are hand-written SPICE with estimated wire loads for the routes between blocks. The logic is in `rtl/`, the real-number model around it in `model/`, the C table builder and training firmware in `fw/`, the logic's testbenches in `tb/`, the bench channel and far end in `board/`, the stock OpenROAD flow in `flow/` and the jitter budget in `budget/`.

## 2 Results

<!-- results-table begin -->
<!-- results-table end -->

The datasheet gives every row at each corner, the link's eyes, the energy split, the rail under the resonant pattern, the flow's slack and paths, and the drawn cells. `doc/sweep.md` holds the training sweep over channel loss and compression, and `doc/jitter_budget.md` the jitter budget at the slow corner.

## 3 Use

The tools are on the machine: ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, Icarus, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`, with Python 3 (numpy, matplotlib, pytest, docutils). `.ci/run` installs the Python packages from `requirements.txt` and stops with a message where `$PDK_ROOT` or `$FLOW_HOME` is unset. Two commands set the lane up and judge it:

- `make eye` runs the lane's main job: it builds the netlists, the drawn cells and the firmware, trains the table on the model, and runs the whole transistor lane at one corner (`CORNER=slow`, typical by default) with its eye drawn into `doc/img/eye_CORNER.png`, in about 15 CPU minutes.
- `make check` runs the tests and then `signoff run` on every configuration in `signoff/`. This is what CI runs.

The other targets are listed below.

| Target | What it does |
|---|---|
| `make` | netlists the leaf cells, builds the table builder and the Verilator model with the firmware (`build/tb/lane_tb`) |
| `make lint synth reset-test seg-check` | Verilator lint, Yosys synthesis with the latch check, the Icarus reset test, and SEG against the C table builder |
| `make logic` | the logic bench's cases on the nominal model |
| `make flow` | the stock OpenROAD flow on lane_logic at the slow and fast corners, with its slack and routing figures |
| `make layout`, `make layout-png` | draws the four cells with Magic in batch into `build/layout/`, and plots them with a scale bar into `doc/img/` |
| `make trace` | training from reset on the model at typical, and its trace into `doc/img/training_typical.png` |
| `make untrained` | the transistor lane at typical on the reset table, for the far end's V0 |
| `make sweep` | training on the model over 6, 8 and 10 dB and 10, 20 and 30 % compression into `doc/sweep.md` |
| `make jitter LINK=… SLOTS=… SKEW=…` | the jitter budget from slow-corner runs into `doc/jitter_budget.md`, and the margin scan into `doc/img/bathtub_slow.png` |
| `make crossed` | the block benches at the four crossed corners into `build/crossed/` |
| `make blocks RUN='…'` | every block bench at the three corners, and the datasheet's block and output tables from that run |
| `make datasheet RUN='CI run of COMMIT'` | the datasheet's and this page's generated tables from the last `make check` in this folder |

## 4 Sign-off

The project needs `signoff`, the sign-off tool installed on the machine; it is not part of this repository. Only a last line of SIGNOFF PASS is signed off. `make check` runs four configurations. `signoff/lane.toml` (kind models) runs the lane's benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/lane.limits.toml`. `signoff/serialiser.toml`, `signoff/pad.toml` and `signoff/mux2.toml` (kind analog) hold the drawn cells to zero DRC errors, to an LVS match with their schematics, and to the rows of their own limits files on their extracted netlists. The benches that carry rows are listed below.

| Configuration | Bench | Runs | Rows |
|---|---|---|---|
| lane | link | block runs, training on the model, the whole transistor lane with the trained SEG words, eyes, errors, energy, model comparison at the lane's phase | prbs_errors_typical, prbs_errors, prbs_symbols, eye_height, eye_width, level_mismatch, level_mismatch_stretch, energy, model_agreement |
| lane | model | block runs and training from reset on the model | training_time, training_done, margin_stretch |
| lane | slots | clock buffers, dividers, pulse generator, serialiser, predrivers and legs into 100 Ω with the package, 10 mismatch samples a corner | slot_spread |
| lane | rail | sixteen predrivers and legs, pads, package, grid and decap under a pattern repeating at 100 to 300 MHz | rail_droop, rail_peak (the project's own) |
| lane | logic | eleven cases of lane_logic closed around the nominal model, and the Icarus reset test | logic_failures, logic_cases, reset_unknowns |
| lane | flow | the kit's stock OpenROAD flow on lane_logic, timed at the slow and fast corners with a 5 % derate | route_violations, setup_slack, hold_slack |
| serialiser | pulse_width, ser4_slots, clocks_stopped | the extracted pulse_gen and ser4 with their loads | pulse_spread, ser4_slot_spread, ser4_stopped_current (the project's own) |
| pad | pad_cap | the extracted pad_esd at mid-rail | pad_cap |
| mux2 | mux2_window | the extracted mux2_latch capturing and holding, loaded by ser4 | mux2_droop |

Each configuration plants faults in a copy of the project, each a patch in `tests/faults/` that must turn its item from passed to failed. Rows that are not met yet, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## 5 Open items

The routes between blocks, the leaf cells other than the four drawn ones, and the lane's top level are not drawn, and keep their estimated wire loads. The logic is placed and routed by the stock flow for its slack and routing rows only, and its layout is not joined to the analog macro. The source impedance of the SST legs is not trimmed. `signoff/pending` lists what is still open.
