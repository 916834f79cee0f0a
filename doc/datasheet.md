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
     500 MHz          └─► div2 (reset) ─► CK250A/B lines ─► 16 ck250buf ─► latch muxes; CLK250, CLK125 to the logic
8 ser4 ─► 16 predrv ─► 16 sst_leg ─► TXP/TXN (pad_esd, 200 fF) ─► channel (8 dB at 1 GHz) ─► far end (150 fF, 100 Ω, cubic compression)
decap across the IP rail, fed through 1 nH and 0.1 Ω in each of VDD and VSS
```

Symbol n of a word is word[2n+1:2n], sent from symbol 0. Gray mapping takes 00, 01, 11, 10 to the levels −1, −1/3, +1/3, +1. An entry of the table is a 7-bit code c, and the open-circuit differential output is VDD·(2c − 127)/127. Bits 6:5 of the code drive three thermometer segments of 32 units and bits 4:0 five binary segments of 1 to 16 units. The TXN legs take the complements, so TXN carries code 127 − c.

The leaf cells are listed below with their function.

| Cell | Count | Function |
|---|---|---|
| clkbuf | 4 | buffers one 500 MHz phase to pulse_gen, all four with equal loads |
| div2 | 1 | divides CK0 and CK180 to CK250A, CK250B and the logic's CLK250 and CLK125, with its phase fixed by reset, and drives the four 1 mm latch clock lines |
| ck250buf | 16 | local latch clock pair, two in each segment, one inverting stage from the crossed line with a weak cross-coupled pair |
| ck250load | 8 | dummy gate load of four capture pins on each segment's select nets, so CK250B and CK250BB load as CK250A and CK250AB do |
| mux2_latch | 32 | captures A and B on one CKC edge and gives A while CKS is high and B while it is low, drawn |
| pulse_gen | 1 | makes the four one-UI pulses P0 to P3 and their complements for all eight ser4, drawn |
| ser4 | 8 | 4:1 pulse-gated serialiser with complementary outputs, drawn |
| predrv | 16 | tapered chain for one leg |
| sst_leg | 16 | one segment of the DAC, an inverter and a res_high_po resistor, weight 1 to 32 units |
| pad_esd | 2 | bond pad with two striped kit diodes, to VSS and to VDD, 200 fF ± 10 % at mid-rail, drawn |
| decap | 12 | slices of thin-oxide MOS gates: a fast half of 256 gates behind 0.42 Ω for the unit-interval current, and a damped half of 384 gates behind 20 Ω for the package resonance |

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
| 0x018 | PRBS_ERRORS | checker symbol errors on rx_symbols, every symbol of a word received while unlocked counted; a write clears it and restarts STATUS bits 9 and 10 from the write's own edge |
| 0x100–0x1FC | TABLE[0..63] | shadow table, code[6:0] |
| 0x200–0x2FC | LIVE[0..63] | live table, read only |

While CTRL.enable is low, SEG carries the mid code (63 on TXP, 64 on TXN). The first word after enable is sent 28 ns after the write that sets it.

The state field reads 0 (IDLE), 1 (WINDOW), 2 (FIT), 3 (DONE) or 4 (TIMEOUT). CTRL.commit is taken in every state but TIMEOUT, where it is dropped. STATUS.failed is set by an abort while the sequencer is busy and cleared by train_start, like STATUS.timeout. An abort in TIMEOUT returns to IDLE and keeps STATUS.timeout.

STATUS.locked is set once the PRBS checker locks and STATUS.sync_lost once a locked checker loses lock, and both hold until PRBS_ERRORS is written. The checker registers rx_symbols at its input, so a received word is judged, and reaches PRBS_ERRORS, two CLK125 cycles after it is presented. A write to PRBS_ERRORS acts on the CLK125 edge that ends its access phase. It drops the count of every word judged before that edge, and counts the word judged on it. STATUS.locked restarts from the checker's lock before that edge, and STATUS.sync_lost is set again if the word judged on that edge loses the lock, so a clear never hides a loss that it meets.

## 5 Training sequence

Training starts from the reset table, which is plain PAM4 (codes 0, 42, 85 and 127 by main symbol). Through 8 dB of loss two of its three eyes are closed, so nothing before the first commit relies on correct far-end decisions. The firmware runs the steps below.

1. Set CTRL.enable and CTRL.prbs_select. Write CTRL.abort, the start table to TABLE[0..63] and CTRL.commit, then CTRL.train_start, which restarts the watchdog and clears STATUS.timeout. The start table is committed even when it is the reset table, because LIVE can still hold the table of an earlier training, which would otherwise be measured in the first window and credited to the start table. This adds 66 register writes ahead of train_start, 198 word clocks on the model bench.
2. Wait for STATUS.window_done. The far end reports the mean of y at the sampling instant for each of the 64 (pre, main, post) patterns of the sent symbols over one window.
3. Fit the linear taps, the main-symbol cubic and the even terms of the polynomial to the report, and build the 64 codes.
4. Write TABLE[0..63] and CTRL.commit.
5. Repeat from step 2 until the level mismatch ratio is at least 0.97 and the residual ISI is within a fifth of the mean eye, then write CTRL.train_done.

A step that is not serviced within STEP_TIMEOUT words, or training that runs past WATCHDOG words, sets STATUS.timeout, and the sequencer drops commits until it is left by an abort or a new train_start. The firmware keeps the table and coefficients of the window with the largest worst eye. When training fails, whether by a time-out, a missing report, a failed fit or its own limit of 40 windows, it writes that table back to the shadow, writes CTRL.abort alone and then CTRL.commit, which the sequencer takes in IDLE. The abort sets STATUS.failed if the sequencer is still busy and keeps STATUS.timeout if it has timed out. A time-out can fire at any word up to the abort, and a commit written in the same access as the abort would then be dropped in TIMEOUT, so the two writes are never joined. The firmware reports coefficients only once LIVE reads back their table, also after a successful training. The level report stands for the module's management interface and is read through a DPI call in the model.

## 6 Specification

Every row of the specification is held by `signoff run` on `signoff/lane.toml` (kind models), and the drawn cells' rows by `signoff/serialiser.toml`, `signoff/pad.toml` and `signoff/mux2.toml` (kind analog). The rows, with the figure at each corner and its source, are listed below. The corners are typical (tt, 1.80 V, 27 °C), slow (ss, 1.71 V, 85 °C, resistance and capacitance high) and fast (ff, 1.89 V, 0 °C, low). A row with a dash at a corner is judged only where it is given. The logic rows run no transistors, and the three flow rows give the worse of the slow and fast Liberty under a 5 % derate.

<!-- spec-table begin -->
| Row | What it holds | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|
| prbs_errors_typical | Symbol errors at the compression output, transistors, typical corner | ≤ 0 symbols | 0 | – | – | transistors, drawn cells extracted |
| prbs_errors | Symbol errors at the compression output, trained codes, transistors | ≤ 0 symbols | 0 | 0 | 0 | transistors, drawn cells extracted |
| prbs_symbols | PRBS7Q symbols compared with those sent, transistors | ≥ 127 symbols | 134 | 134 | 134 | transistors, drawn cells extracted |
| eye_height | Worst of three eye heights, differential, at the compression output, transistors | ≥ 60 mV | 231.9 | 192.5 | 259.7 | transistors, drawn cells extracted |
| eye_width | Worst of three eye widths at the compression output, transistors | ≥ 0.3 UI | 0.5312 | 0.5312 | 0.5469 | transistors, drawn cells extracted |
| level_mismatch | Smallest eye height over the mean of three, after training, transistors | ≥ 0.93 | 0.9962 | 0.9693 | 0.9881 | transistors, drawn cells extracted |
| level_mismatch_stretch | Level mismatch ratio, stretch goal, transistors | ≥ 0.97 (stretch) | 0.9962 | 0.9693 (missed) | 0.9881 | transistors, drawn cells extracted |
| energy | Energy from the 250 MHz inputs to the pads, clock buffers included, transistors | ≤ 80 pJ/bit | 12.35 | – | – | transistors, drawn cells extracted |
| model_agreement | Largest error of the model's three eye heights against the transistors | ≤ 20 % | 2.299 | 1.501 | 3.204 | model against transistors |
| slot_spread | Spread of the four slot widths at the pad into 100 ohm, before trim, serialiser and leg with mismatch | ≤ 0.08 UI | 0.04009 | 0.05051 | 0.02873 | transistors, drawn cells extracted, 10 mismatch samples |
| training_time | Word clocks from reset to a trained table, model | ≤ 125000 word clocks | 1392 | 1392 | 1392 | model |
| training_done | Training ended with the trained flag and no time-out, model | ≥ 1 | 1 | 1 | 1 | model |
| margin_stretch | Smallest margin per eye at 1e-12 symbol error rate, 1 mV rms noise and 4 ps rms random jitter, model estimate | ≥ 25 mV (stretch) | 85.78 | 72.24 | 98.65 | model |
| logic_failures | Failed checks in the logic bench closed around the model | ≤ 0 | 0 | – | – | RTL (Verilator, Icarus) |
| logic_cases | Cases run by the logic bench (fourteen at ff0ab81), a calibration that cannot succeed among them | ≥ 14 | 14 | – | – | RTL (Verilator, Icarus) |
| reset_unknowns | Output bits unknown after reset in the Icarus reset test | ≤ 0 | 0 | – | – | RTL (Verilator, Icarus) |
| route_violations | Routing violations after the kit's stock OpenROAD flow | ≤ 0 | 0 | – | – | routed netlist (OpenROAD) |
| setup_slack | Worst setup slack at the slow and fast corners with a 5 % derate | ≥ 0 ns | 0.179 | – | – | routed netlist (OpenROAD) |
| hold_slack | Worst hold slack at the slow and fast corners with a 5 % derate | ≥ 0 ns | 0.1878 | – | – | routed netlist (OpenROAD) |
| pulse_spread | Spread of the four 1-UI pulse widths at the ser4 inputs, extracted pulse_gen, 0.08 UI | ≤ 40 ps | 0.07 | 0.084 | 0.055 | extracted layout |
| ser4_slot_spread | Spread of the four slot widths at Q, extracted ser4, 0.08 UI | ≤ 40 ps | 0.0825 | 0.2063 | 0.0496 | extracted layout |
| pad_cap | Pad and ESD capacitance at mid-rail, extracted pad_esd with its bond pad, 200 fF +-10 % | ≥ 180 fF, ≤ 220 fF | 200 | 219.7 | 180.4 | extracted layout |
| mux2_droop | Droop of a stored level over its hold time, extracted mux2_latch | ≤ 50 mV | 34.66 | 45.25 | 38.93 | extracted layout |

slot_spread gives the worst of its samples. An eye's width is the span of sampling phases over which it has any vertical opening, which is wider than its opening at a fixed decision threshold.

Generated by scripts/datasheet_tables.py from the CI run of 6a374db.
<!-- spec-table end -->

mux2_droop is also judged at fast_hot (ff, 1.89 V, 85 °C, resistance and capacitance low), where the same CI run reads 41.18 mV. pad_esd's wiring is scaled to the corner in every bench that holds the cell. Each net pair's nominal extraction is multiplied by the corner style's value over the midpoint of Magic's high and low styles, so the slow corner never reads a pair below nominal and the fast corner never above it. A pair whose high style reads below its low style stays at nominal.

The lane's transistor figures come from the whole lane with every block of its data path as transistors. pulse_gen, ser4, mux2_latch and pad_esd are their extracted netlists (capacitance only) wherever they stand, and the other leaf cells are schematics with junction areas and estimated wire loads. The routes between blocks are estimated loads. rail_droop, rail_peak, retime_margin, clock_start_clk250, clock_start_pulses and ser4_stopped_current are the project's own rows, beside the specification's (sections 9.2, 9.3, 11 and 11.3).

## 7 Link on transistors

The link bench carries 168 Gray-coded PRBS7 symbols through the whole transistor lane, the package model, pads, channel and far end. Its SEG words come from the real lane_logic with the table that the firmware trained on the model at the same corner. Symbols are compared from the 24th on, and eyes are read at the compression output. Each eye's width is the span of sampling phases over which it has any vertical opening, as in section 6, so a slicer at a fixed threshold sees a narrower eye. The figures of each corner are listed below.

<!-- link-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Eye heights, bottom / middle / top | 231.9 / 233.8 / 232.7 mV | 192.5 / 197.7 / 205.5 mV | 259.7 / 268.3 / 260.6 mV |
| Eye widths, bottom / middle / top | 0.531 / 0.547 / 0.594 UI | 0.531 / 0.547 / 0.578 UI | 0.547 / 0.547 / 0.594 UI |
| Model eye heights, same symbols | 236.0 / 239.3 / 232.3 mV | 200.5 / 205.5 / 208.3 mV | 263.1 / 274.5 / 262.4 mV |
| Model eye error against transistors | 2.3 % | 1.5 % | 3.2 % |
| Energy per bit | 12.35 pJ | 10.30 pJ | 14.88 pJ |
| IP rail, lowest and highest | 1.776 to 1.808 V | 1.690 to 1.716 V | 1.862 to 1.897 V |
| Latency, sampling phase | 11 UI, 0.812 UI | 11 UI, 0.547 UI | 11 UI, 0.984 UI |
| Symbols sent, compared | 168, 134 | 168, 134 | 168, 134 |
| CPU time of the transistor lane | 24.1 min | 27.2 min | 25.2 min |

Generated by scripts/datasheet_tables.py from the CI run of 6a374db.
<!-- link-table end -->

The model's eyes are read at the transistor lane's latency and sampling phase, and the model takes an ideal supply while the rail at the IP sags under the package, so it reads each eye a few percent away from the transistors. The CI run shared the machine's cores with the flow's threads and other runs, so its CPU times are higher than those of a run alone. The level mismatch ratio at slow, 0.969, misses the stretch goal of 0.97, which gates nothing. The same lane read 0.973 there with the link bench's earlier relative tolerance of 4e-3, at which the typical run stops (`doc/notes/tx_analog-clock-pin-case.md`). The eyes below were drawn by the link runs of the same CI run.

![Eye at the compression output, typical](img/eye_typical.png)

![Eye at the compression output, slow](img/eye_slow.png)

![Eye at the compression output, fast](img/eye_fast.png)

## 8 Model and training

The model bench trains from reset on the model at each corner and measures the model's eyes over the same 168-symbol sequence. The margin is the model's estimate for each eye at a symbol error rate of 1e-12, with 1 mV rms noise and 4 ps rms random jitter: h_i − 7.03·sqrt((1 mV)² + (s_i·4 ps)²), where h_i is the eye's half opening at its threshold and s_i the largest slope of its symbols at the sampling instant. The eye width is read as in section 6. The figures are listed below.

<!-- model-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Word clocks from reset release to trained | 1392 | 1392 | 1392 |
| Trained flag, iterations | 1, 3 | 1, 3 | 1, 3 |
| Eye heights, bottom / middle / top | 236.0 / 239.3 / 232.3 mV | 200.5 / 205.5 / 208.3 mV | 263.1 / 274.5 / 262.4 mV |
| Eye width | 0.547 UI | 0.547 UI | 0.547 UI |
| Level mismatch ratio | 0.985 | 0.979 | 0.984 |
| Margin at 1e-12, bottom / middle / top | 85.8 / 96.9 / 90.9 mV | 72.2 / 82.0 / 81.3 mV | 98.7 / 111.1 / 103.4 mV |
| CPU time, block runs and model | 0.65 + 0.02 min | 0.62 + 0.02 min | 0.66 + 0.02 min |

Generated by scripts/datasheet_tables.py from the CI run of 6a374db.
<!-- model-table end -->

The training trace below is a training from reset at typical on the model, drawn by `make trace` on commit fed26cc. Each iteration is one report window, one fit and one commit.

![Training on the model, typical](img/training_typical.png)

## 9 Serialiser timing

The slots bench runs the clock buffers with their real loads, div2, pulse_gen loaded as in the lane, one ser4, its predrivers and legs into 100 Ω, with mismatch. It holds the slot_spread row. Every segment toggles at every unit interval, which is the heaviest pattern for the IP rail. The figures are listed below.

<!-- slots-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Mismatch samples | 10 | 10 | 10 |
| Slot width spread, worst sample | 0.0401 UI | 0.0505 UI | 0.0287 UI |
| IP rail, lowest and highest of all samples | 1.780 to 1.806 V | 1.693 to 1.714 V | 1.868 to 1.897 V |

Generated by scripts/datasheet_tables.py from the CI run of 6a374db.
<!-- slots-table end -->

The worst samples at typical and slow are over the plan's design target of 0.04 UI, though well inside the row's 0.08 UI, and stand in `signoff/pending`. Before the latch clock tree and the pad's corner wiring the same bench read 0.0305 and 0.0497 UI at typical and slow (CI run of f7e8a45). No run has isolated which of the two changes raised the figure at typical. The drawn pulse_gen and ser4 alone hold the rows pulse_spread, ser4_slot_spread and ser4_stopped_current in `signoff/serialiser.toml` (section 6), and their bench figures are in section 11.

### 9.1 Latch clock tree

div2 drives CK250A, CK250AB, CK250B and CK250BB along 1 mm lines with one tap in each segment. In each segment two ck250buf cells take the A and B pairs, each output driven from the other line of its pair through one inverting stage, and drive that segment's four mux2_latch cells over about 150 µm of route. ck250load adds the gate of four capture pins to the select nets, so every local net carries the same load behind the same stage. The design and its sizes are in `doc/clock_tree.md`, and the review of its plan in `doc/design_review.rst`, section 8. The ck250_tree bench holds div2, the lines, one whole segment with its drawn mux2_latch cells and ser4, and the other seven as one seven-fold copy, and reads Y at the ser4 inputs against P0. Its figures are listed below, from `signoff sim signoff/lane.toml ck250_tree --corner C` on the tree of commit 031ed92.

| Figure | Typical | Slow | Fast | Requirement |
|---|---|---|---|---|
| CK180 to the farthest CKC pin | 545 ps | 681 ps | 441 ps | none |
| 20-80 % rise / fall at the farthest CKC pin | 69.5 / 64.3 ps | 80.5 / 76.9 ps | 62.0 / 55.5 ps | ≤ 100 ps |
| CK250B after CK250A at the pins | 1001.9 ps | 1002.6 ps | 1001.7 ps | 1000 ± 100 ps |
| CK250AB against CK250A, at A rising / falling | 6.3 / −2.0 ps | 11.3 / −4.4 ps | 6.1 / −2.1 ps | none |
| P0 after CK250A at div2's pin | 825 ps | 780 ps | 861 ps | none |
| Y of streams 0 and 1 after P0 | 1.470 to 1.550 ns | 1.594 to 1.704 ns | 1.374 to 1.435 ns | 1.0 to 2.0 ns |
| Y of streams 2 and 3 after P0 | 0.460 to 0.555 ns | 0.582 to 0.712 ns | 0.365 to 0.440 ns | 0 to 1.0 ns |
| Spare to the nearer window edge, streams 0 and 1 / 2 and 3 | 450 / 445 ps | 296 / 288 ps | 374 / 365 ps | ≥ 150 ps |
| Local clocks of the eight segments, energy per bit | 0.98 pJ | 0.87 pJ | 1.12 pJ | none |

The select path slows with the corner more than the pulse path does, so Y changes 149 ps after its window centre at slow and 96 ps before it at fast, and no fixed phase centres all three corners. mux2_window reads each cell's Y where ser4 reads in the lane, from 150 ps before the earliest P0 of the table above to 150 ps after the following P1, and Y holds its value there at all four mux2 corners (section 11).

### 9.2 Retiming window

The retime_window bench shifts one segment's whole 250 MHz domain (its own clock buffers, div2, the 1 mm lines with their eight taps, the local clocks and the drawn latch muxes) against the slot pulses of the lane's pulse generator, and counts bit errors of a PRBS7 stream at the segment's leg, 64 bits a step. The edges are bracketed to 10 ps. The figures below come from `signoff sim signoff/lane.toml retime_window --corner C -j 1` on the tree of commit 031ed92, and the plot from the same runs.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Error-free shifts | −781 to +574 ps | −872 to +356 ps | −683 to +713 ps |
| Margin of the nominal phase, retime_margin (≥ 200 ps) | 574 ps | 356 ps | 683 ps |
| Margin to the serialiser timing table | 434 ps | 269 ps | 353 ps |

The decision at the centre of the unit interval accepts an input that changes inside the slot that reads it, so the window from bit errors is wider than the timing table's. The bench also prints the margin to the table itself, which no row judges.

![Retiming window at three corners](img/retime_window.png)

### 9.3 Clock start

The clock_start bench drives tx_analog's four phase pins from kit clock buffers (sky130_fd_sc_hd__clkbuf_4) with 60 ps input edges, on their own 1.8 V rail. The IP rail and the buffers' rail each pass through 1 nH and 0.1 Ω, RST_N is released at 2.7 ns, SEG is held low, and CLK250 and CLK125 each drive a kit clkbuf_4. Over the 11.3 ns after reset it counts edges at 20 and at 80 % of the rail and keeps the smaller count, so a pin that only wobbles counts none. Its rows, clock_start_clk250 and clock_start_pulses, are the project's own. The figures below come from the CI run of 6a374db, and the final CI run of c76b07e, whose only change to the bench is two comments, gave the same. After that run only documents and one comment in `benches/link.sp` changed, so every figure of this datasheet still holds.

| Figure | Typical | Slow | Fast | Row |
|---|---|---|---|---|
| CLK250 rises after reset | 3 | 3 | 3 | ≥ 2 |
| Fewest pulses on any of P0 to P3 and PB0 to PB3 | 5 | 5 | 5 | ≥ 5 |
| Smallest swing of a phase pin | 1.877 V | 1.792 V | 1.955 V | none |

Each pulse line carries 5 or 6 pulses in the window, depending on its phase, so 5 is what a running pulse generator gives.

## 10 Drawn cells

Four leaf cells are drawn in Magic by short scripts in `layout/` (`make layout`), and their extracted netlists (capacitance only) stand in every bench and every segment of the lane. Each is judged by a configuration of its own: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match with its schematic, and its rows on the extracted netlist. The sizes come from each cell's bounding box, and the wiring capacitance is the sum of the extracted coupling and ground capacitors of the netlist that its configuration simulated.

<!-- cells-table begin -->
| Cell | Size | Area | Wiring capacitance | Devices | Judged by |
|---|---|---|---|---|---|
| pulse_gen | 112.40 × 19.61 µm | 2203.6 µm² | 480.4 fF | 184 | signoff/serialiser.toml |
| ser4 | 29.98 × 30.00 µm | 899.2 µm² | 169.4 fF | 68 | signoff/serialiser.toml |
| pad_esd | 64.00 × 86.83 µm | 5557.1 µm² | 176.4 fF | 16 | signoff/pad.toml |
| mux2_latch | 33.10 × 12.60 µm | 417.1 µm² | 67.7 fF | 35 | signoff/mux2.toml |

Generated by scripts/datasheet_tables.py from the CI run of 6a374db.
<!-- cells-table end -->

Every drawn cell's layout, floorplan, wiring and attempts are described in its note (`doc/notes/layout-pulse_gen.md`, `layout-ser4.md`, `pad_esd-drawn.md` with `pad_esd-opening-and-straps.md`, and `layout-mux2_latch.md`). The plots below come from `make layout-png`.

![pulse_gen layout](img/layout_pulse_gen.png)

![ser4 layout](img/layout_ser4.png)

![mux2_latch layout](img/layout_mux2_latch.png)

![pad_esd layout](img/layout_pad_esd.png)

## 11 Block benches

Each block has a plain ngspice testbench in `benches/`, run with `signoff sim signoff/lane.toml BENCH --corner C`. `make blocks` runs all of them at the three corners with the lane's drawn cells extracted, and the table below comes from that run. The block benches were also run at four crossed corners outside CI (`make crossed`), and `doc/crossed_corners.md` holds that table with the commit of each run.

<!-- blocks-table begin -->
| Bench | Figure | Typical | Slow | Fast | Target |
|---|---|---|---|---|---|
| clkbuf_edge | 20–80 % rise / fall at pulse_gen | 50.1 / 42.4 ps | 59.4 / 52.7 ps | 43.4 / 36.3 ps | ≤ 60 ps |
| div2_start | phase equal from both initial states | 1 | 1 | 1 | 1 |
| ck250_tree | CK180 to the farthest CKC pin | 545 ps | 681 ps | 441 ps | none |
| ck250_tree | 20–80 % rise / fall at the farthest CKC pin | 69.5 / 64.3 ps | 80.5 / 76.9 ps | 62.0 / 55.5 ps | ≤ 100 ps |
| ck250_tree | CK250AB against CK250A at the pins, A rising / falling | 6.3 / -2.0 ps | 11.2 / -4.4 ps | 6.1 / -2.1 ps | none |
| ck250_tree | spare of Y to the ser4 windows, streams 0 and 1 / 2 and 3 | 450 / 445 ps | 296 / 288 ps | 374 / 365 ps | ≥ 150 ps |
| ck250_tree | local clocks of eight segments, energy per bit | 0.98 pJ | 0.87 pJ | 1.12 pJ | none |
| div2_start | CLK250 rise to CK250A capture edge | 3.55 ns | 3.38 ns | 3.66 ns | 3.5 ± 0.3 ns |
| div2_start | CK250B after CK250A | 1005 ps | 1005 ps | 1005 ps | 1000 ± 100 ps |
| pulse_width | P0 width, spread of the four | 483.2 ps, 0.07 ps | 474.6 ps, 0.08 ps | 484.3 ps, 0.06 ps | one UI (500 ps), spread ≤ 40 ps |
| pulse_width | P against PB skew | 9.64 ps | 10.58 ps | 4.73 ps | none |
| clocks_stopped | static current, worst ser4 / pulse_gen | 0.007 / 0.019 µA | 0.015 / 0.041 µA | 0.029 / 0.084 µA | ≤ 10 µA a ser4 |
| mux2_window | capture with data 0.5 ns before and after CKC | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| mux2_window | Y held in the ser4 read windows, streams 0 and 1 / 2 and 3 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| mux2_window | CKC to Y, CKS to Y of streams 2 and 3 | 226.8 / 180.2 ps | 295.6 / 240.2 ps | 173.1 / 138.2 ps | none |
| mux2_window | setup need | 166.2 ps | 230.9 ps | 129.9 ps | none |
| mux2_window | stored-level droop | 34.7 mV | 53.3 mV | 38.9 mV | ≤ 50 mV |
| ser4_slots | slot width spread, no mismatch | 0.083 ps | 0.206 ps | 0.050 ps | ≤ 40 ps |
| ser4_slots | Q against QB skew | 3.0 ps | 8.5 ps | 9.5 ps | none |
| leg_drive | 32-unit leg resistance | 198.4 Ω | 235.3 Ω | 168.0 Ω | 198.4 Ω |
| leg_drive | smallest resistor share of a leg | 0.814 | 0.789 | 0.810 | ≥ 0.75 |
| pad_cap | pad_esd capacitance at mid-rail | 200.0 fF | 219.7 fF | 180.4 fF | 200 ± 20 fF |
| segment_skew | skew across the eight weights | 0.20 ps | 0.55 ps | 0.71 ps | ≤ 10 ps |
| segment_skew | TXP against TXN | 6.09 ps | 11.43 ps | 10.07 ps | plan 10 ps |
| decap_rail | decap capacitance | 976 pF | 968 pF | 981 pF | none |
| decap_rail | rail impedance peak, at | 2.58 Ω, 135 MHz | 2.61 Ω, 155 MHz | 2.70 Ω, 126 MHz | goal 2.5 Ω |

Generated by scripts/datasheet_tables.py --blocks from signoff sim on 43bf8d6.
<!-- blocks-table end -->

Two figures miss their plan targets, and stand in `signoff/pending`; no row of the specification judges them. TXP against TXN is over 10 ps at slow and fast, since ser4's stopped-clock keepers slow Q and QB unequally (`doc/notes/ser4-stopped-clocks.md`), and the jitter budget of section 13 counts it. The slot spread at typical and slow is over the plan's design target of 0.04 UI (section 9). clkbuf's rise at slow, 60.6 ps before the clock tree, now reads 59.4 ps. div2's clock inputs and the bench's loads (the real dividers and eight ser4) changed together, and no run has isolated which moved it. mux2_window drives its cells through the lane's clock tree and judges Y where ser4 reads in the lane (section 9.1), so its clock to Y is printed beside the read-window result and judged by it. Its droop at slow under this configuration, 53.3 mV, comes from a hold cycle whose data edge lies 34 ps before CKC, just over 50 ps beyond the hold need. The same deck under `signoff/mux2.toml` measures a hold need 4 ps shorter, leaves that cycle out and reads 45.3 mV, which is the judged row. The master therefore holds within 50 mV at slow only for data edges more than about 50 ps from the aperture, which the lane's SEG window (0.5 ns either side of capture) keeps, and the case stands in `signoff/pending`. The pulses are 16 to 25 ps shorter than one UI, against 7 to 10 ps at commit 0dafecc, before the stopped-clock repair; the slot widths at the pad, which the slots bench measures, stay within the slot_spread row.

### 11.1 Output at the pad

The return_loss bench holds one pad pair as the lane drives it: the sixteen legs of both sides with their predrivers, both extracted pad_esd cells and the leg bus estimates. It finds the static swing and common mode from codes 0 and 127 into 100 Ω, the 20 to 80 % edge into 100 Ω, and, with the DAC held at the mid code (63 on TXP, 64 on TXN), the differential impedance and return loss sdd22 against 100 Ω from an ac run. The source impedance of each side is the legs' own resistance, and it is not trimmed: it moves with the corner as the res_high_po resistors and the inverters do, and the return loss at 1 GHz moves with it.

<!-- output-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Differential swing, peak to peak, codes 0 and 127 | 1.80 V | 1.56 V | 2.04 V |
| Common mode | 0.899 V | 0.863 V | 0.941 V |
| Source impedance of each side (leg_drive, untrimmed) | 51.6 Ω | 61.6 Ω | 43.7 Ω |
| Differential impedance at 1 MHz / 1 GHz | 103.3 / 102.0 Ω | 123.2 / 120.3 Ω | 87.3 / 86.7 Ω |
| Edge time 20 to 80 %, rise / fall | 28.3 / 28.3 ps | 36.2 / 36.2 ps | 21.9 / 21.9 ps |
| Differential return loss sdd22 at 1 GHz | -22.0 dB | -17.0 dB | -20.8 dB |

Generated by scripts/datasheet_tables.py --blocks from signoff sim on 43bf8d6.
<!-- output-table end -->

### 11.2 ESD

Each pad carries two kit diodes, drawn as contacted stripes with a tap on each side: D1 from the pad to VSS (n+ in the p-substrate) and D2 from VDD to the pad (p+ in an n-well). They are the IP's secondary protection. Each diode has 8 stripes. Every diode and tap stripe is strapped in metal1 and metal2, 0.71 µm wide, along its length, and each diode stripe rises into the bond pad's metal4 through 27 via1, 14 via2 and 14 via3 cuts. A 2 kV human-body-model zap peaks at 1.33 A, which one diode carries forward. The budget below is that of `doc/notes/pad_esd-vias-and-corner-wiring.md`, with current densities from `python3 layout/strap_current.py` on commit 4ed86d6 and forward voltages from `signoff sim signoff/pad.toml pad_hbm` on the tree of that commit. Contact and metal resistances are estimated by hand from the kit's figures, because the extraction holds no resistance.

Every metal section and via group on the path is held to a short-pulse limit derived from the kit's figures. It is the current density that heats the layer adiabatically from 85 °C to the melting point of aluminium, with its resistivity rising linearly in temperature, J²t = c ln(1 + α(Tm − T₀)) / (ρ₀α). ρ₀ comes from the kit's sheet resistance and thickness, α from its metal resistor models, and c is 2.43 J/cm³·K. The pulse is taken as 150 ns at the peak current, twice the zap's I²t, which gives 3.43 × 10⁷ A/cm² for metal1 and metal2, 3.60 × 10⁷ A/cm² for metal3 and metal4, and 3.74 × 10⁷ A/cm² for metal5. Each via layer is held to the lower limit of the two metals that it joins. The kit gives no via material or thermal data, so that step is an assumption. The budget is listed below.

| Item | D1 | D2 |
|---|---|---|
| Junction edge facing a contacted tap | 152 µm | 152 µm |
| Current per µm of edge at 1.33 A | 8.8 mA | 8.8 mA |
| Diode contacts, current per contact | 224, 5.9 mA | 224, 5.9 mA |
| Tap contacts, current per contact | 302, 4.4 mA | 302, 4.4 mA |
| Metal1 and metal2 straps, 166 mA each, share of the limit | 3.25 × 10⁷ A/cm², 0.95 | 3.25 × 10⁷ A/cm², 0.95 |
| Riser cuts via1 / via2 / via3, worst share of the limit | 27 / 14 / 14, 2.97 × 10⁷ A/cm², 0.86 | 27 / 14 / 14, 2.97 × 10⁷ A/cm², 0.86 |
| via4 under the bond pad, whole zap | 19 cuts, 1.09 × 10⁷ A/cm², 0.30 | 19 cuts, 1.09 × 10⁷ A/cm², 0.30 |
| Forward voltage of the junction at 1.33 A, kit model, typical / slow / fast | 1.01 / 0.94 / 1.03 V | 1.07 / 0.97 / 1.12 V |
| Estimated series resistance, typical / slow / fast | 3.3 / 4.6 / 2.2 Ω | 3.7 / 5.1 / 2.5 Ω |
| Voltage across the path at 1.33 A, typical / slow / fast | 5.4 / 7.1 / 4.0 V | 6.0 / 7.8 / 4.4 V |

The series resistance rows are those of the earlier budget and were not estimated again for the redrawn risers. The test in `tests/test_pad_layout.py` holds every row below its limit. On the cell of commit 09203f4 it fails, with via3 at 6.93 × 10⁷ A/cm² (1.92 of the limit). The rail buses under the tap bars (metal1 to metal3, 1.96 µm high) would reach 1.27 of the metal3 limit if the whole zap left a bus at one end, so the lane must join each bus at both ends or along its length.

A zap from the pad to the rail that its forward diode does not reach must cross the rails, and this IP has no clamp of its own. The pad ring's rail clamp, outside this IP, must sink 1.33 A from VDD to VSS. For a positive zap against VSS the pad then stands at D2's voltage plus the clamp's, with D1 reversed across both. The kit's model puts D1's breakdown at 11.7 V at typical, so the clamp may hold VDD at most 5.7 V above VSS. At the slow corner the modelled breakdown falls to 10.2 V and D2's path rises to 7.8 V, which leaves the clamp 2.4 V, close to the supply itself. There the budget does not close, and a positive zap against VSS takes D1 into reverse breakdown first. For a negative zap against VDD the clamp may hold at most 7.3 V against D2's breakdown of 12.7 V. The kit's diode models carry no failure current, so no bench shows that the diodes survive the zap.

### 11.3 IP rail

The IP rail is decoupled by twelve decap slices (section 2). The package (1 nH and 0.1 Ω in each of VDD and VSS) resonates with them inside the data band, and the SST DAC draws its least current at the outer codes and its most at the mid codes. The rail bench therefore drives a pattern that alternates groups of outer and inner symbols, repeating at 16 rates from 100 to 300 MHz, through the sixteen predrivers and legs, the pads, 100 Ω, the package, a grid estimated from a stated floorplan and the decap, with the clock and serialiser current measured at the same corner and replayed (`doc/notes/rail-resonance.md`). Its rows, rail_droop and rail_peak, are the project's own.

<!-- rail-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Largest dip below the supply, at the repeat rate | 41.4 mV at 125 MHz | 36.4 mV at 143 MHz | 49.9 mV at 125 MHz |
| Largest rise above the supply, at the repeat rate | 24.0 mV at 125 MHz | 21.3 mV at 143 MHz | 28.0 mV at 125 MHz |
| Clock and serialiser current, replayed | 8.40 mA | 7.96 mA | 9.01 mA |
| CPU time | 5.7 min | 6.0 min | 6.1 min |

Generated by scripts/datasheet_tables.py from the CI run of 6a374db.
<!-- rail-table end -->

The link and slots benches also feed the IP through the package, with the bench's own sources on their own supply, and print the rail's lowest and highest voltage at the IP.

The latch clock tree added 1.6 to 1.8 mA to the replayed clock and serialiser current (rail bench, CI run of e005d1f against that of f7e8a45), and rail_droop at fast rose from 45.0 to within 0.2 mV of its 50 mV limit. No decap was added for it in this design, and the margin is thin (section 18).

### 11.4 Channel

The channel (`board/channel.spice`) loses 8.00 dB at 1 GHz between 50 Ω terminations (4.92 dB skin, 2.99 dB dielectric), with 1.00 ns of delay. Its transient pulse response agrees with an inverse FFT of its S21 within 0.016 % of the peak (`tests/test_channel.py`).

![Channel loss](img/channel_loss.png)

## 12 Energy

The energy per bit is the IP rail's supply energy over the compared symbols of the link bench, the clock buffers included, divided by the bits sent. The latch clock tree of section 9.1 adds about 0.75 pJ per bit at typical (`signoff sim signoff/lane.toml link --corner typical` on d968fdc, 12.35 against 11.60 pJ). The SST DAC's settled power is computed for every compared symbol from its code and the leg resistances that the block runs measured, and the rest is the switching of predrivers, ser4, latch muxes, clocks and the legs' own gates. The split is listed below.

<!-- energy-table begin -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Supply | 1.80 V | 1.71 V | 1.89 V |
| Measured supply power | 49.4 mW | 41.2 mW | 59.5 mW |
| SST DAC, settled, from the codes sent | 25.9 mW | 20.1 mW | 33.1 mW |
| Switching, the difference | 23.5 mW | 21.1 mW | 26.4 mW |
| Measured energy per bit | 12.35 pJ | 10.30 pJ | 14.88 pJ |
| SST DAC share | 6.48 pJ | 5.04 pJ | 8.27 pJ |
| Switching share | 5.88 pJ | 5.27 pJ | 6.61 pJ |

Generated by scripts/datasheet_tables.py from the CI run of 6a374db.
<!-- energy-table end -->

## 13 Jitter budget

The eye width at the slow corner is split between residual ISI, the spread of the four serialiser slots, the skew of TXP against TXN and 4 ps rms of random jitter taken at 1e-12. `make jitter` runs the slow-corner benches, or reads the folders it is given, and `budget/jitter.py` writes the budget into `doc/jitter_budget.md` with its margin scan. The terms are summarised below.

| Term | Budget | Plan |
|---|---|---|
| Residual ISI, from the trained model | 0.453 UI | 0.55 UI |
| Slot spread, worst of 10 mismatch samples | 0.050 UI | 0.04 UI |
| TXP against TXN skew (segment_skew) | 0.023 UI | 0.02 UI |
| Random jitter, 2 × 7.03 × 4 ps | 0.112 UI | none |
| Eye width left with random jitter, additive | 0.362 UI | ≥ 0.35 UI (row ≥ 0.30 UI) |
| Eye width at 1e-12, model phase scan | 0.297 UI | none |

These figures come from `make jitter` on the link and slots runs of the CI run of 1b72795 at slow and the segment_skew run at slow named in section 11 (TXP against TXN 11.36 ps). The transistor lane's own eye width, 0.531 UI at slow, holds no random jitter, because ngspice transients carry no noise.

The two widths with random jitter differ. The additive budget takes the jitter off as a horizontal 2 × 7.03 × 4 ps from an eye width read without noise, which holds for an eye with vertical edges. The phase scan asks, at each sampling phase, for a vertical opening of 7.03 times the noise of 1 mV rms combined with the jitter through the steepest slope, and the model's eye closes gradually towards its edges, so the scan loses more width: it keeps the estimated error rate of the worst eye below 1e-12 over 0.297 UI, under the row's 0.30 UI that the transient meets. The scan holds no slot mismatch or TXP against TXN skew beyond the model's own. Widening the scanned eye is a design goal, not a row of the specification. Slot spread and TXP against TXN skew are each over their plan terms (section 11), and the additive width still meets the plan's 0.35 UI by 0.012 UI.

![Margin and estimated error rate against sampling phase, slow](img/bathtub_slow.png)

## 14 Training sweep

`make sweep` on commit 227e71c trains the model from the reset table at the typical corner over channel loss of 6, 8 and 10 dB at 1 GHz and far-end compression of 10, 20 and 30 %. V0 is measured on the untrained model for each channel (658.4, 582.9 and 509.7 mV). Every point is recorded in `doc/sweep.md`, failures included. All nine points trained and none missed a row of the specification on the model's own figures. The corners of the sweep are listed below.

| Point | Word clocks | Level mismatch ratio | Worst eye | Margin at 1e-12 |
|---|---|---|---|---|
| 6 dB, c = 0.10 (fastest training, lowest ratio) | 933 | 0.970 | 280.7 mV | 109.4 mV |
| 10 dB, c = 0.30 (smallest eye, smallest margin, longest training) | 1851 | 0.991 | 182.9 mV | 66.4 mV |

The worst point is 10 dB with 30 % compression, which took four iterations and 1851 word clocks, 1.5 % of the watchdog. Every training now commits its start table first, which costs 198 word clocks against the sweep on ff41ee2.

## 15 Crossed corners

The block benches were also run at four corners that break the pairing of the locked ones (cold_slow, hot_fast_low, fast_rc_high and slow_rc_low), with `make crossed`. `doc/crossed_corners.md` holds the table, with the commit of each run. Every figure met its target there. The latch mux's stored-level droop, which missed at three of them, was mended by keepers on its master nodes (commit fe030b3, run F of that table). Three hot corners at 1.89 V and 85 °C (hot_ff, hot_sf and hot_fs) were added later and run for mux2_window alone, on the drawn mux2_latch of commit c2e3b36 (run H). There the droop reads at most 45.7 mV at all seven corners, against 55.0 and 55.9 mV at hot_ff and hot_sf before the am keeper's pull-down was shortened. The other benches were not run again on the final commit, so they do not cover the drawn pad_esd, the stopped-clock repair of pulse_gen and ser4, the larger decap, or the three hot corners.

## 16 Logic and stock flow

The logic bench closes lane_logic around the nominal model in Verilator, with the firmware over the registers. Its cases are listed below. The 8 dB channel runs at the far end's fixed V0 of 580 mV, and the 10 dB channel at its own V0, which the bench measures on the untrained model in the same way (about 505 mV). The Icarus reset test finds no output bit unknown after reset. Both are rows of section 6.

| Case | Channel | What it checks |
|---|---|---|
| train_8db, train_10db | 8 dB, 10 dB | training from the reset table ends trained, with a level mismatch ratio of at least 0.93 on a fresh report |
| no_calibration | 8 dB | a far end that repeats its first report: training fails at the default limits with a flag in STATUS, the best window's table live and its coefficients confirmed on LIVE |
| leg_fault | 8 dB | the same on the far end of the leg fault (pull-ups of tests/cases/leg_fault_pullups.txt) |
| give_up_watchdog | 8 dB | the no_calibration far end with WATCHDOG at every word from 11,058 to 11,070, so that the time-out falls before, between and after the give-up's writes: every point ends as no_calibration must |
| retrain_no_reset | 8 dB | training again from the reset coefficients after a trained DONE with no lane reset, once on the same far end (trained again) and once on one that repeats its first report (fails as no_calibration must): each first window is measured on the reset table |
| table_taps | 8 dB | the table of taps [−0.125, 1, −0.0625] written, committed and read back, against tests/cases/taps_table.txt |
| checker_error | 8 dB | one injected far-end error counted exactly once |
| checker_unlocked | 10 dB | the reset table, which never lets the checker lock: PRBS_ERRORS holds at least every wrong far-end decision |
| checker_clear_loss | 8 dB | a received word with ten wrong symbols judged by the locked checker from two words before to two words after a PRBS_ERRORS write: a clear before or on the losing edge reads sync_lost and the same count, a later clear reads no loss |
| commit_mid_word | 8 dB | commits take effect at word boundaries, no word mixes two tables |
| abort_busy | 8 dB | an abort in WINDOW and in FIT ends training with STATUS.failed, and takes a commit written with it |
| commit_timeout | 8 dB | a commit in TIMEOUT is dropped, and taken after an abort |
| watchdog_restart | 8 dB | no time-out without training, training after 125,000 words, and a time-out exactly WATCHDOG words after train_start |

The stock OpenROAD flow for lane_logic is in `flow/` (`make flow`), and it is the lane's bench `flow`. It runs the kit's sky130hd platform with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty and a 5 % derate, with an SDC in which SEG may change only 0.3 to 2.7 ns after CLK250 at the pin and the CLK125 to CLK250 crossing is timed as one synchronous pair. After the flow, each corner is timed alone on the flow's extracted parasitics, and the bench judges the worse of the two against the rows route_violations, setup_slack and hold_slack. The repairs that closed it are in `doc/notes/flow-route-congestion.md`, `flow-hold-margin.md` and `flow-sequencer-limits.md`: the checker's registered input, single-compare sequencer limits, APB write targets decoded in the setup phase, the global router's met1 share cut to 40 %, a core of 40 % utilisation, a222oi_1 kept out, hold repaired to 0.1 ns and antennas repaired with a 20 % margin. The figures of the routed block are listed below.

<!-- flow-table begin -->
| Figure | Slow | Fast |
|---|---|---|
| Setup slack | +0.179 ns | +0.665 ns |
| Hold slack | +0.416 ns | +0.188 ns |
| Slew violations | 0 | 0 |
| Capacitance violations | 0 | 0 |
| Fanout violations | 4 | 4 |
| Worst setup path | `paddr[7] -> tables.shadow[25]$_DFFE_PN0P_/D` (+0.179 ns) | `rst_n -> serialiser.seg_from_mid[40]$_DFF_PN0_/RESET_B` (+0.665 ns) |
| Worst hold path | `rst_n -> equaliser.word_segments[99]$_DFF_PN1_/SET_B` (+0.416 ns) | `equaliser.ahead_word[17]$_DFF_PN0_/Q -> equaliser.current_word[17]$_DFF_PN0_/D` (+0.188 ns) |

| Figure | Value |
|---|---|
| Cells | 14,694 |
| Cell area | 155,707 µm² |
| Core area | 319,086 µm² |
| Utilisation | 48.8 % |
| Detailed routing violations | 0 |
| Detailed routing passes, routing calls | 13, 3 |
| Threads, wall time, CPU time | 8, 24.4 min, 68.7 min |

Generated by scripts/datasheet_tables.py from the CI run of 6a374db.
<!-- flow-table end -->

In the two-core CI run of 974f3ba, alone on the machine, the flow on two threads took 26.1 minutes of wall time and 41.9 CPU minutes, with 0 route violations, setup slack +0.179 / +0.665 ns and hold slack +0.416 / +0.188 ns at slow / fast (`doc/notes/ci-two-cores.md`).

Sign-off extraction at slow reads about 11 % more RC than the flow's own, so the setup slack at slow is the thin figure. The fanout violations are buffers that drive 17 loads against the SDC's limit of 16, where the antenna repair added diodes after the last repair of the design rules; no row judges them, and they stand in `signoff/pending`.

## 17 Limits of what was shown

A transient of 134 compared symbols proves no low error rate, and ngspice's devices carry no noise in a transient. Zero errors means only that those symbols were decided correctly. Rates and margins from the model are estimates with the noise and jitter they assume (1 mV rms and 4 ps rms, Gaussian, at 1e-12). The model takes its parameters from block runs at each corner and agrees with the transistors within the figure of section 7, read at the lane's own latency and sampling phase.

The leaf cells other than pulse_gen, ser4, mux2_latch and pad_esd are schematics, and the routes between blocks are estimated loads. Extraction holds capacitance only. The pad diodes' failure current is not modelled, so no bench shows that they survive a zap, and the HBM budget of section 11.2 rests on hand estimates of resistance and a limit from adiabatic heating, with each via layer held to its metals' limit by assumption. pad_cap holds 180 to 220 fF by less than 1 fF at slow and fast, and the cell could not be centred with the 5 fF margin that the project set, because the bond pad, the junctions and the wiring move together by about 39 fF between the corners (`doc/notes/pad_esd-vias-and-corner-wiring.md`). The latch clock tree was not run with mismatch, at the crossed corners or at fast_hot, and ck250buf and ck250load are schematics with an estimated local route. The retiming window is read on one segment, 64 bits a step. The SST source impedance is not trimmed. The channel, far end and package are the project's own models.

## 18 Open items

The routes between blocks, the leaf cells other than the four drawn ones, and the lane's top level are not drawn, and keep their estimated wire loads. The logic is placed and routed for its slack and routing rows only, and its layout is not joined to the analog macro. `signoff/pending` lists the project's own figures that are not met yet: the flow's fanout, TXP against TXN at slow and fast, the slot spread at slow against the plan's design target of 0.04 UI, pad_cap's 5 fF margin, mux2_window's droop in a hold cycle near the aperture at slow, and the stretch level mismatch ratio at slow (section 7). rail_droop at fast is met with less than 1 mV to spare since the latch clock tree was added, and more decap or a smaller cross-coupled pair in ck250buf would widen it.
