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
decap (243 pF, damped) across the IP rail, fed through 1 nH and 0.1 ohm in each of VDD and VSS
```

The leaf cells are xschem schematics in `cells/`. The levels above them (`spice/segment.spice`, `spice/tx_analog.spice`) are hand-written SPICE with estimated wire loads. The logic is in `rtl/`, the real-number model around it in `model/`, the C table builder and training firmware in `fw/`, and the logic's testbenches in `tb/`. The bench channel and far end are in `board/`.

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

@@RESULTS@@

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
