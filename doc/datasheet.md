# aster-lane datasheet

## 1 Description

aster-lane is a 2 GBd PAM4 transmitter slice (4 Gb/s) in SKY130 at 1.8 V ± 5 % from 0 to 85 °C, for the host side of a short-reach optical module. It takes 32-bit words at 125 MHz to a differential pad pair. A 64-entry look-up table, addressed by three successive symbols, pre-compensates both the 8 dB loss of the board channel and the cubic compression of the module's modulator driver. Firmware trains the table from reports of the far-end levels. The analog path interleaves the codes 2:1 in latch muxes and 4:1 in pulse-gated serialisers, and drives one source-series-terminated DAC of 127 units (50 Ω) per pad.

The channel, the far end and the package are the testbench's own models. No compliance with a standard is claimed.

## 2 Block diagram

Every block left of the pads is transistors, and the logic is SystemVerilog. The diagram below shows the data path and the clocks.

```
word[31:0] ─► lane_logic: PRBS7Q or word ─► 16 lookups ─► segments ─► ser2 ═ SEG[63:0] (250 MHz) ═╗
  125 MHz      APB registers, shadow and live tables, training sequencer, PRBS checker     ║
                                                                                           ▼
CK0/90/180/270 ─► 4 clkbuf ─► pulse_gen ─► 8 ser4 ◄── 32 mux2_latch ◄──────────────────────╝
     500 MHz          └─► div2 (reset) ─► CK250A/B to the latch muxes, CLK250 and CLK125 to the logic
8 ser4 ─► 16 predrv ─► 16 sst_leg ─► TXP/TXN (pad_esd, 200 fF) ─► channel (8 dB at 1 GHz) ─► far end (150 fF, 100 Ω, cubic compression)
decap across the IP rail, fed through 1 nH and 0.1 Ω in each of VDD and VSS
```

Symbol n of a word is word[2n+1:2n], sent from symbol 0. Gray mapping takes 00, 01, 11, 10 to the levels −1, −1/3, +1/3, +1. An entry of the table is a 7-bit code c, and the open-circuit differential output is VDD·(2c − 127)/127. Bits 6:5 of the code drive three thermometer segments of 32 units and bits 4:0 five binary segments of 1 to 16 units. The TXN legs take the complements, so TXN carries code 127 − c.

The leaf cells are listed below with their function.

| Cell | Count | Function |
|---|---|---|
| clkbuf | 4 | buffers one 500 MHz phase to pulse_gen, all four with equal loads |
| div2 | 1 | divides CK0 and CK180 to CK250A, CK250B and the logic's CLK250 and CLK125, with its phase fixed by reset |
| mux2_latch | 32 | captures A and B on one CKC edge and gives A while CKS is high and B while it is low |
| pulse_gen | 1 | makes the four one-UI pulses P0 to P3 and their complements for all eight ser4, drawn |
| ser4 | 8 | 4:1 pulse-gated serialiser with complementary outputs, drawn |
| predrv | 16 | tapered chain for one leg |
| sst_leg | 16 | one segment of the DAC, an inverter and a res_high_po resistor, weight 1 to 32 units |
| pad_esd | 2 | kit ESD diodes at each pad, 200 fF ± 10 % at mid-rail |
| decap | 12 | 40.8 pF slices of thin-oxide MOS gates, half behind 0.42 Ω for the unit-interval current and half behind 41 Ω to damp the package |

## 3 Pins

The analog macro tx_analog has the pins below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V ± 5 % |
| RST_N | input | resets div2, which fixes the phase of CK250A, CK250B, CLK250 and CLK125 |
| CK0, CK90, CK180, CK270 | input | 500 MHz quadrature clocks |
| SEG[63:0] | input | segment bits, captured on one rising edge of CK250A; bit 8g + 2k + h is segment g, stream k, symbol k + 4h of the cycle |
| CLK250, CLK125 | output | logic clocks, rising together |
| TXP, TXN | output | pads, 50 Ω source each |

The logic lane_logic has the pins below. All inputs but rst_n are synchronous to clk125, and seg is launched on clk250.

| Pin | Direction | Description |
|---|---|---|
| clk125, clk250 | input | from tx_analog's CLK125 and CLK250 |
| rst_n | input | asynchronous reset, active low |
| psel, penable, pwrite, paddr[11:0], pwdata[31:0] | input | APB |
| prdata[31:0], pready, pslverr | output | APB |
| word[31:0] | input | data word, sixteen symbols |
| rx_symbols[31:0], rx_valid | input | received symbols for the PRBS checker |
| seg[63:0] | output | to tx_analog SEG; may change only 0.3 to 2.7 ns after CLK250 rises at tx_analog |

## 4 Registers

The registers are listed below. Table entries are written to the shadow table and go live on commit, at a word boundary, so no word mixes two tables.

| Offset | Name | Fields |
|---|---|---|
| 0x000 | CTRL | enable [0], prbs_select [1], train_start [2], commit [3], train_done [4], abort [5]; bits 2 to 5 are write-1 pulses |
| 0x004 | STATUS | busy [0], window_done [1], trained [2], timeout [3], state [7:4], failed [8], checker locked [9], checker sync lost [10] |
| 0x008 | WINDOW | report window in words, default 256 |
| 0x00C | STEP_TIMEOUT | words allowed for one firmware step, default 4096 |
| 0x010 | WATCHDOG | words allowed to a trained table, default 125,000 |
| 0x014 | WORDS | words since reset release |
| 0x018 | PRBS_ERRORS | checker symbol errors on rx_symbols, every symbol of a word received while unlocked counted; a write clears it and restarts STATUS bits 9 and 10 |
| 0x100–0x1FC | TABLE[0..63] | shadow table, code[6:0] |
| 0x200–0x2FC | LIVE[0..63] | live table, read only |

While CTRL.enable is low, SEG carries the mid code (63 on TXP, 64 on TXN). The first word after enable is sent 28 ns after the write that sets it.

The state field reads 0 (IDLE), 1 (WINDOW), 2 (FIT), 3 (DONE) or 4 (TIMEOUT). STATUS.failed is set by an abort while the sequencer is busy and cleared by train_start, like STATUS.timeout. STATUS.locked is set once the PRBS checker locks and STATUS.sync_lost once a locked checker loses lock, and both hold until PRBS_ERRORS is written, after which locked restarts from the checker's present state. The checker registers rx_symbols at its input, so a received word reaches PRBS_ERRORS two CLK125 cycles after it is presented.

## 5 Training sequence

Training starts from the reset table, which is plain PAM4 (codes 0, 42, 85 and 127 by main symbol). Through 8 dB of loss two of its three eyes are closed, so nothing before the first commit relies on correct far-end decisions. The firmware runs the steps below.

1. Set CTRL.enable and CTRL.prbs_select, and write CTRL.train_start. This restarts the watchdog and clears STATUS.timeout.
2. Wait for STATUS.window_done. The far end reports the mean of y at the sampling instant for each of the 64 (pre, main, post) patterns of the sent symbols over one window.
3. Fit the linear taps, the main-symbol cubic and the even terms of the polynomial to the report, and build the 64 codes.
4. Write TABLE[0..63] and CTRL.commit.
5. Repeat from step 2 until the level mismatch ratio is at least 0.97 and the residual ISI is within a fifth of the mean eye, then write CTRL.train_done.

A step that is not serviced within STEP_TIMEOUT words, or training that runs past WATCHDOG words, sets STATUS.timeout, and the sequencer drops commits until it is left by an abort or a new train_start. The firmware keeps the table and coefficients of the window with the largest worst eye. When training fails, whether by a time-out, a missing report, a failed fit or its own limit of 40 windows, it writes that table back to the shadow and commits it, with an abort in the same write while the sequencer is busy (which sets STATUS.failed) or after an abort in TIMEOUT (which keeps STATUS.timeout). It reports coefficients only once LIVE reads back their table, also after a successful training. The level report stands for the module's management interface and is read through a DPI call in the model.

## 6 Specification

Every row of the specification is held by `signoff run` on `signoff/lane.toml` (kind models) and `signoff/serialiser.toml` (kind analog). The rows, with the figure at each corner and its source, are listed below. The corners are typical (tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 85 °C, resistance and capacitance high) and fast (ff, 1.89 V, 0 °C, low). A row with a dash at a corner is judged only where it is given. The logic rows run no transistors, and the three flow rows give the worse of the slow and fast Liberty under a 5 % derate.

<!-- spec-table begin -->
| Row | What it holds | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|
| prbs_errors_typical | Symbol errors at the compression output, transistors, typical corner | ≤ 0 symbols | 0 | – | – | transistors, pulse_gen and ser4 extracted |
| prbs_errors | Symbol errors at the compression output, trained codes, transistors | ≤ 0 symbols | 0 | 0 | 0 | transistors, pulse_gen and ser4 extracted |
| prbs_symbols | PRBS7Q symbols compared with those sent, transistors | ≥ 127 symbols | 134 | 134 | 134 | transistors, pulse_gen and ser4 extracted |
| eye_height | Worst of three eye heights, differential, at the compression output, transistors | ≥ 60 mV | 230.2 | 194.5 | 258 | transistors, pulse_gen and ser4 extracted |
| eye_width | Worst of three eye widths at the compression output, transistors | ≥ 0.3 UI | 0.5469 | 0.5312 | 0.5469 | transistors, pulse_gen and ser4 extracted |
| level_mismatch | Smallest eye height over the mean of three, after training, transistors | ≥ 0.93 | 0.9977 | 0.9763 | 0.9935 | transistors, pulse_gen and ser4 extracted |
| level_mismatch_stretch | Level mismatch ratio, stretch goal, transistors | ≥ 0.97 (stretch) | 0.9977 | 0.9763 | 0.9935 | transistors, pulse_gen and ser4 extracted |
| energy | Energy from the 250 MHz inputs to the pads, clock buffers included, transistors | ≤ 80 pJ/bit | 11.2 | – | – | transistors, pulse_gen and ser4 extracted |
| model_agreement | Largest error of the model's three eye heights against the transistors | ≤ 20 % | 4.003 | 3.716 | 4.315 | model against transistors |
| slot_spread | Spread of the four slot widths at the pad into 100 ohm, before trim, serialiser and leg with mismatch | ≤ 0.08 UI | 0.02831 | 0.03619 | 0.01963 | transistors, pulse_gen and ser4 extracted, 10 mismatch samples |
| training_time | Word clocks from reset to a trained table, model | ≤ 125000 word clocks | 1194 | 1194 | 1194 | model |
| training_done | Training ended with the trained flag and no time-out, model | ≥ 1 | 1 | 1 | 1 | model |
| margin_stretch | Smallest margin per eye at 1e-12 symbol error rate, 1 mV rms noise and 4 ps rms random jitter, model estimate | ≥ 25 mV (stretch) | 85.39 | 71.2 | 99.69 | model |
| logic_failures | Failed checks in the logic bench closed around the model | ≤ 0 | 0 | – | – | RTL (Verilator, Icarus) |
| logic_cases | Cases run by the logic bench, a calibration that cannot succeed among them | ≥ 6 | 7 | – | – | RTL (Verilator, Icarus) |
| reset_unknowns | Output bits unknown after reset in the Icarus reset test | ≤ 0 | 0 | – | – | RTL (Verilator, Icarus) |
| route_violations | Routing violations after the kit's stock OpenROAD flow | ≤ 0 | not run | – | – | routed netlist (OpenROAD) |
| setup_slack | Worst setup slack at the slow and fast corners with a 5 % derate | ≥ 0 ns | not run | – | – | routed netlist (OpenROAD) |
| hold_slack | Worst hold slack at the slow and fast corners with a 5 % derate | ≥ 0 ns | not run | – | – | routed netlist (OpenROAD) |
| pulse_spread | Spread of the four 1-UI pulse widths at the ser4 inputs, extracted pulse_gen, 0.08 UI | ≤ 40 ps | 0.058 | 0.073 | 0.046 | extracted layout |
| ser4_slot_spread | Spread of the four slot widths at Q, extracted ser4, 0.08 UI | ≤ 40 ps | 0.0258 | 0.085 | 0.0184 | extracted layout |

slot_spread gives the worst of its samples.
Not run: lane:route_violations at typical, lane:setup_slack at typical, lane:hold_slack at typical.

Generated by scripts/datasheet_tables.py from the CI run of fe030b3.
<!-- spec-table end -->

The lane's transistor figures come from the whole lane with every block of its data path as transistors. pulse_gen and ser4 are their extracted netlists (capacitance only) in every segment, and the other leaf cells are schematics with junction areas and estimated wire loads. The routes between blocks are estimated loads.

## 7 Link on transistors

The link bench carries 168 Gray-coded PRBS7 symbols through the whole transistor lane, the package model, pads, channel and far end. Its SEG words come from the real lane_logic with the table that the firmware trained on the model at the same corner. Symbols are compared from the 24th on, and eyes are read at the compression output. The figures of each corner are listed below.

<!-- link-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Eye heights, bottom / middle / top | 230.5 / 230.2 / 231.6 mV | 194.5 / 197.7 / 205.4 mV | 258.3 / 262.8 / 258.0 mV |
| Eye widths, bottom / middle / top | 0.547 / 0.547 / 0.594 UI | 0.531 / 0.547 / 0.578 UI | 0.547 / 0.547 / 0.594 UI |
| Model eye heights, same symbols | 236.1 / 239.5 / 232.3 mV | 200.2 / 205.1 / 207.9 mV | 263.6 / 274.1 / 262.0 mV |
| Model eye error against transistors | 4.0 % | 3.7 % | 4.3 % |
| Energy per bit | 11.20 pJ | 9.28 pJ | 13.56 pJ |
| IP rail, lowest and highest | 1.777 to 1.812 V | 1.690 to 1.718 V | 1.864 to 1.902 V |
| Latency, sampling phase | 11 UI, 0.859 UI | 11 UI, 0.609 UI | 12 UI, 0.000 UI |
| Symbols sent, compared | 168, 134 | 168, 134 | 168, 134 |
| CPU time of the transistor lane | 16.2 min | 15.1 min | 17.8 min |

Generated by scripts/datasheet_tables.py from the CI run of fe030b3.
<!-- link-table end -->

The model takes an ideal supply, while the rail at the IP sags under the package, and it reads each eye a few percent higher than the transistors. The eyes at the three corners are drawn below.

![Eye at the compression output, typical](img/eye_typical.png)

![Eye at the compression output, slow](img/eye_slow.png)

![Eye at the compression output, fast](img/eye_fast.png)

## 8 Model and training

The model bench trains from reset on the model at each corner and measures the model's eyes over the same 168-symbol sequence. The margin is the model's estimate for each eye at a symbol error rate of 1e-12, with 1 mV rms noise and 4 ps rms random jitter: h_i − 7.03·sqrt((1 mV)² + (s_i·4 ps)²), where h_i is the eye's half opening at its threshold and s_i the largest slope of its symbols at the sampling instant. The figures are listed below.

<!-- model-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Word clocks from reset release to trained | 1194 | 1194 | 1194 |
| Trained flag, iterations | 1, 3 | 1, 3 | 1, 3 |
| Eye heights, bottom / middle / top | 236.1 / 239.5 / 232.3 mV | 200.2 / 205.1 / 207.9 mV | 263.6 / 274.1 / 262.0 mV |
| Eye width | 0.547 UI | 0.531 UI | 0.547 UI |
| Level mismatch ratio | 0.984 | 0.979 | 0.983 |
| Margin at 1e-12, bottom / middle / top | 85.4 / 96.6 / 90.5 mV | 71.2 / 81.4 / 80.0 mV | 99.7 / 111.0 / 103.5 mV |
| CPU time, block runs and model | 0.75 + 0.03 min | 0.73 + 0.02 min | 0.85 + 0.03 min |

Generated by scripts/datasheet_tables.py from the CI run of fe030b3.
<!-- model-table end -->

The training trace below is a training from reset at typical on the model, drawn by `make trace` on commit b026d7f. Each iteration is one report window, one fit and one commit.

![Training on the model, typical](img/training_typical.png)

## 9 Serialiser timing

The slots bench runs the clock buffers with their real loads, div2, pulse_gen loaded as in the lane, one ser4, its predrivers and legs into 100 Ω, with mismatch. It holds the slot_spread row. Every segment toggles at every unit interval, which is the heaviest pattern for the IP rail. The figures are listed below.

<!-- slots-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Mismatch samples | 10 | 10 | 10 |
| Slot width spread, worst sample | 0.0283 UI | 0.0362 UI | 0.0196 UI |
| IP rail, lowest and highest of all samples | 1.782 to 1.804 V | 1.694 to 1.712 V | 1.870 to 1.894 V |

Generated by scripts/datasheet_tables.py from the CI run of fe030b3.
<!-- slots-table end -->

The drawn cells are judged by `signoff/serialiser.toml` on their extracted netlists. The table below gives its figures from the CI run of 0dafecc. The CI run of fe030b3 gave the same pulse_spread and ser4_slot_spread at every corner (section 6).

| Figure | Typical | Slow | Fast | Specification |
|---|---|---|---|---|
| pulse_spread, spread of the four pulse widths (pulse_width) | 0.058 ps | 0.073 ps | 0.046 ps | ≤ 40 ps |
| P0 width, P against PB skew (pulse_width) | 493.4 ps, 6.5 ps | 489.9 ps, 5.3 ps | 491.4 ps, 4.5 ps | none |
| ser4_slot_spread, spread of the four slot widths at Q (ser4_slots) | 0.026 ps | 0.085 ps | 0.018 ps | ≤ 40 ps |
| Q against QB skew, Q rise and fall (ser4_slots) | 0.8 ps, 45.3/41.3 ps | 6.2 ps, 58.9/51.2 ps | 5.8 ps, 36.8/34.7 ps | none |

DRC found no error in the kit's KLayout deck or in Magic's full rules, and LVS matched both cells. pulse_gen is 85.2 × 19.6 µm (1670.3 µm²) with 375.6 fF of extracted wiring capacitance, and ser4 is 30.0 × 30.0 µm (899.3 µm²) with 161.5 fF. The layout scripts and their symmetry are described in `doc/notes/layout-pulse_gen.md` and `doc/notes/layout-ser4.md`, and the plots below come from `make layout-png`.

![pulse_gen layout](img/layout_pulse_gen.png)

![ser4 layout](img/layout_ser4.png)

## 10 Block benches

Each block has a plain ngspice testbench in `benches/`, run with `signoff sim signoff/lane.toml BENCH --corner C`. The figures below are from the run named beside each. Runs from commit 748a832 on simulate pulse_gen and ser4 as their extracted cells, and earlier ones used their schematics.

| Bench | Figure | Typical | Slow | Fast | Target | Commit |
|---|---|---|---|---|---|---|
| clkbuf_edge | 20–80 % rise / fall at pulse_gen | 48.1 / 41.0 ps | 57.2 / 51.0 ps | 41.5 / 35.1 ps | ≤ 60 ps | 0dafecc |
| pulse_width | P0 width (spread of the four under 0.1 ps) | 493.4 ps | 489.9 ps | 491.4 ps | 500 ps | CI of 0dafecc |
| pulse_width | P against PB skew | 6.5 ps | 5.3 ps | 4.5 ps | none | CI of 0dafecc |
| div2_start | phase equal from both initial states | 1 | 1 | 1 | 1 | bb5fdb5 |
| div2_start | CLK250 rise to CK250A capture edge | 3.55 ns | 3.40 ns | 3.66 ns | 3.5 ± 0.3 ns | bb5fdb5 |
| div2_start | CK250B after CK250A | 1004 ps | 1002 ps | 1004 ps | 1000 ± 100 ps | bb5fdb5 |
| mux2_window | capture with data 0.5 ns before and after CKC | ok | ok | ok | ok | fe030b3 |
| mux2_window | CKC to Y | 240 ps | 294 ps | 197 ps | ≤ 300 ps | fe030b3 |
| mux2_window | stored-level droop | 15.6 mV | 7.3 mV | 17.6 mV | ≤ 50 mV | fe030b3 |
| ser4_slots | slot width spread, no mismatch | 0.026 ps | 0.085 ps | 0.018 ps | ≤ 20 ps | CI of 0dafecc |
| leg_drive | 32-unit leg resistance | 198.4 Ω | 235.3 Ω | 168.0 Ω | 198.4 Ω | a5e8785 |
| leg_drive | smallest resistor share of a leg | 0.814 | 0.789 | 0.810 | ≥ 0.75 | a5e8785 |
| pad_cap | pad_esd capacitance at mid-rail | 199.9 fF | 219.6 fF | 180.6 fF | 200 ± 20 fF | e7e8c91 |
| segment_skew | skew across the eight weights | 0.19 ps | 0.53 ps | 0.72 ps | ≤ 10 ps | 688ce11 |
| segment_skew | TXP against TXN | 2.9 ps | 7.9 ps | 5.7 ps | ≤ 10 ps | 688ce11 |

The segment_skew figures of commit 688ce11 were run on a copy of its predecessor with the predriver trim applied, which is the circuit that 688ce11 commits (`doc/notes/segment-txp-txn-skew.md`). The block benches were also run at four crossed corners outside CI (`make crossed`), and `doc/crossed_corners.md` holds that table.

Each pad carries two kit ESD diodes drawn as arrays of 0.45 µm islands, 151.2 µm of junction perimeter from the pad to VSS and 1272.6 µm from VDD to the pad, with no MIM capacitor (`doc/notes/pad-esd-stripes.md`). They are the IP's secondary protection. The pad ring's rail clamp, outside this IP, takes a zap to the other rail and must sink 1.33 A at its peak for 2 kV HBM (2 kV through 1.5 kΩ). The diodes carry that current forward at under 10 mA per µm of perimeter. The kit's diode models carry no failure current, so no bench checks these figures.

The IP rail is decoupled by twelve decap slices, 489 pF of thin-oxide MOS gates at typical (`doc/notes/decap-slots-rail.md`). Each slice has a fast half, 256 gates of 5 × 2 µm behind 0.42 Ω of poly, which supplies the current pulse that the legs draw at every unit interval, and a damped half, 128 gates of 5 × 4 µm behind 41 Ω, which damps the package resonance. The link and slots benches feed the IP through 1 nH and 0.1 Ω in each of VDD and VSS, with the bench's own sources on their own supply, and print the rail's lowest and highest voltage at the IP.

The channel (`board/channel.spice`) loses 8.00 dB at 1 GHz between 50 Ω terminations (4.92 dB skin, 2.99 dB dielectric), with 1.00 ns of delay. Its transient pulse response agrees with an inverse FFT of its S21 within 0.016 % of the peak (`tests/test_channel.py`).

![Channel loss](img/channel_loss.png)

## 11 Energy

The energy per bit is the IP rail's supply energy over the compared symbols of the link bench, the clock buffers included, divided by the bits sent. The SST DAC's settled power is computed for every compared symbol from its code and the leg resistances that the block runs measured, and the rest is the switching of predrivers, ser4, latch muxes, clocks and the legs' own gates. The split is listed below.

<!-- energy-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Supply | 1.80 V | 1.71 V | 1.89 V |
| Measured supply power | 44.8 mW | 37.1 mW | 54.2 mW |
| SST DAC, settled, from the codes sent | 25.9 mW | 20.1 mW | 33.1 mW |
| Switching, the difference | 18.9 mW | 17.0 mW | 21.2 mW |
| Measured energy per bit | 11.20 pJ | 9.28 pJ | 13.56 pJ |
| SST DAC share | 6.48 pJ | 5.04 pJ | 8.27 pJ |
| Switching share | 4.72 pJ | 4.24 pJ | 5.29 pJ |

Generated by scripts/datasheet_tables.py from the CI run of fe030b3.
<!-- energy-table end -->

## 12 Jitter budget

The eye width at the slow corner is split between residual ISI, the spread of the four serialiser slots, the skew of TXP against TXN and 4 ps rms of random jitter taken at 1e-12. `make jitter` runs the slow-corner benches, and `budget/jitter.py` writes the budget into `doc/jitter_budget.md` with its margin scan. The terms are summarised below.

| Term | Budget | Plan |
|---|---|---|
| Residual ISI, from the trained model | 0.469 UI | 0.55 UI |
| Slot spread, worst of 10 mismatch samples | 0.036 UI | 0.04 UI |
| TXP against TXN skew (segment_skew) | 0.016 UI | 0.02 UI |
| Random jitter, 2 × 7.03 × 4 ps | 0.112 UI | none |
| Eye width left with random jitter | 0.367 UI | ≥ 0.35 UI (row ≥ 0.30 UI) |

These figures come from `make jitter` on the link and slots runs of the CI run of fe030b3 and a segment_skew run at slow on the same commit (TXP against TXN 7.87 ps). The transistor lane's own eye width, 0.531 UI at slow, holds no random jitter, because ngspice transients carry no noise.

![Margin and estimated error rate against sampling phase, slow](img/bathtub_slow.png)

## 13 Training sweep

`make sweep` on commit fe030b3 trains the model from the reset table at the typical corner over channel loss of 6, 8 and 10 dB at 1 GHz and far-end compression of 10, 20 and 30 %. V0 is measured on the untrained model for each channel (658.7, 583.0 and 507.3 mV). Every point is recorded in `doc/sweep.md`, failures included. All nine points trained and none missed a row of the specification on the model's own figures. The corners of the sweep are listed below.

| Point | Word clocks | Level mismatch ratio | Worst eye | Margin at 1e-12 |
|---|---|---|---|---|
| 6 dB, c = 0.10 (fastest training, lowest ratio) | 735 | 0.971 | 280.6 mV | 110.6 mV |
| 10 dB, c = 0.20 (smallest margin) | 1194 | 0.980 | 190.0 mV | 66.1 mV |
| 10 dB, c = 0.30 (smallest eye, longest training) | 2112 | 0.977 | 186.1 mV | 70.9 mV |

The worst point is 10 dB with 30 % compression, which took five iterations and 2112 word clocks, 1.7 % of the watchdog.

## 14 Crossed corners

The block benches were also run at four corners that break the pairing of the locked ones (cold_slow, hot_fast_low, fast_rc_high and slow_rc_low), with `make crossed`. `doc/crossed_corners.md` holds the table. Every figure met its target there. The latch mux's stored-level droop, which missed at three of them, was mended by keepers on its master nodes (commit fe030b3, run F of that table).

## 15 Logic and stock flow

The logic bench closes lane_logic around the nominal model in Verilator, with the firmware over the registers. Its cases are listed below. The 8 dB channel runs at the far end's fixed V0 of 580 mV, and the 10 dB channel at its own V0, which the bench measures on the untrained model in the same way (about 505 mV). The Icarus reset test finds no output bit unknown after reset. Both are rows of section 6.

| Case | Channel | What it checks |
|---|---|---|
| train_8db, train_10db | 8 dB, 10 dB | training from the reset table ends trained, with a level mismatch ratio of at least 0.93 on a fresh report |
| no_calibration | 8 dB | a far end that repeats its first report: training fails at the default limits with a flag in STATUS, the best window's table live and its coefficients confirmed on LIVE |
| leg_fault | 8 dB | the same on the far end of the leg fault (pull-ups of tests/cases/leg_fault_pullups.txt) |
| table_taps | 8 dB | the table of taps [−0.125, 1, −0.0625] written, committed and read back, against tests/cases/taps_table.txt |
| checker_error | 8 dB | one injected far-end error counted exactly once |
| checker_unlocked | 10 dB | the reset table, which never lets the checker lock: PRBS_ERRORS holds at least every wrong far-end decision |
| commit_mid_word | 8 dB | commits take effect at word boundaries, no word mixes two tables |
| abort_busy | 8 dB | an abort in WINDOW and in FIT ends training with STATUS.failed, and takes a commit written with it |
| commit_timeout | 8 dB | a commit in TIMEOUT is dropped, and taken after an abort |
| watchdog_restart | 8 dB | no time-out without training, training after 125,000 words, and a time-out exactly WATCHDOG words after train_start |

The stock OpenROAD flow for lane_logic is in `flow/` (`make flow`). It runs the kit's sky130hd platform with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty and a 5 % derate, with an SDC in which SEG may change only 0.3 to 2.7 ns after CLK250 at the pin and the CLK125 to CLK250 crossing is timed as one synchronous pair. After the flow, each corner is timed alone on the flow's extracted parasitics. The block holds about 15,700 cells (161,700 µm² of cells in a 293,800 µm² core, 55 % used). After global routing the worst setup slack was −0.07 ns at slow, on the path from rx_symbols to the PRBS checker's lock count, and +0.62 ns at fast, and the hold slack +0.27 and +0.19 ns. Detailed routing has not yet ended without violations: the last run stood at 33 metal 3 spacing violations after nine passes and was stopped. A run takes over 70 minutes on two threads, so it is not a bench of CI yet, and the rows route_violations, setup_slack and hold_slack stand in `signoff/pending`. The failures met so far are in `doc/notes/flow-*.md`.

## 16 Limits of what was shown

A transient of 134 compared symbols proves no low error rate, and ngspice's devices carry no noise in a transient. Zero errors means only that those symbols were decided correctly. Rates and margins from the model are estimates with the noise and jitter they assume (1 mV rms and 4 ps rms, Gaussian, at 1e-12). The model takes its parameters from block runs at each corner and agrees with the transistors within the figure of section 7.

The leaf cells other than pulse_gen and ser4 are schematics, and the routes between blocks are estimated loads. The pad diodes' failure current is not modelled, so no bench checks the ESD protection. The channel, far end and package are the project's own models.

## 17 Open items

The stock flow's three rows are open, as section 15 says. The routes between blocks, the leaf cells other than pulse_gen and ser4, and the lane's top level are not drawn, and keep their estimated wire loads.
