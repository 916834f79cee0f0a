# aster-lane block benches at crossed corners

## 1 Corners

The three locked corners of `signoff/lane.limits.toml` move devices, passives, supply and temperature together. The block benches are also run at four corners that break this pairing, so that a block which relies on it shows up before the lane does. The crossed corners are listed below.

| Corner | Devices | Resistors and capacitors | VDD | Temperature |
|---|---|---|---|---|
| cold_slow | ss | high | 1.89 V | 0 C |
| hot_fast_low | ff | low | 1.71 V | 85 C |
| fast_rc_high | ff | high | 1.8 V | 27 C |
| slow_rc_low | ss | low | 1.8 V | 27 C |

The last two set the passives against the transistors. None of these corners is in a configuration under `signoff/`, so CI never runs them.

## 2 Runs

`make crossed` runs `scripts/crossed.py`. The script writes `build/crossed/crossed.toml` (kind models, kit sky130, the four corners above, and the `[library]` and deck benches of `signoff/lane.toml`, without the lock) and calls `signoff sim build/crossed/crossed.toml BENCH --corner NAME` for each pair, two runs at a time. signoff accepted the configuration, and each run's deck loads the kit's models of its corner with the listed supply and temperature. Each block is covered by its shortest bench: clkbuf by clkbuf_edge, div2 by div2_start, mux2_latch by mux2_window, pulse_gen by pulse_width, ser4 by ser4_slots, predrv and sst_leg by leg_drive, pad_esd by pad_cap, and the segment by segment_skew. The script leaves every printed figure in `build/crossed/figures.csv` and the judged rows in `build/crossed/judged.csv`, and exits non-zero on a miss or a missing figure.

The figures come from the two runs below.

| Run | Command | Source |
|---|---|---|
| A | `make crossed` | working tree after commit 475032a |
| C | `python3 scripts/crossed.py --bench segment_skew --jobs 2` and `--bench pad_cap` | commit 0d923c6 |

Run A covered every bench, 32 runs in 3666 CPU seconds. Its pad_cap and segment_skew figures were taken on an earlier pad_esd, whose plain kit diodes stopped the segment_skew transient ("Timestep too small"), so run C repeats those two benches on the committed pad_esd, whose diodes use the kit's ESD models (8 runs, 601 CPU seconds). A third run, on the pad_esd before the stripes (two 5 × 5 µm diodes and a MIM capacitor), read 225.7 and 175.4 fF at cold_slow and hot_fast_low, outside 200 ± 20 fF.

## 3 Results

The figures at each crossed corner are listed below against the targets of README section 3 and the plan's budgets. A result of "report" marks a figure with no bound at the corners.

| Bench | Figure | Run | cold_slow | hot_fast_low | fast_rc_high | slow_rc_low | Target | Result |
|---|---|---|---|---|---|---|---|---|
| clkbuf_edge | 20–80 % rise at pulse_gen | A | 46.9 ps | 46.6 ps | 42.4 ps | 50.5 ps | ≤ 60 ps | pass |
| clkbuf_edge | 20–80 % fall at pulse_gen | A | 39.0 ps | 41.1 ps | 36.4 ps | 42.8 ps | ≤ 60 ps | pass |
| pulse_width | P0 width (P0..P3 equal) | A | 500.8 ps | 491.8 ps | 494.3 ps | 499.0 ps | 500 ps | report |
| pulse_width | pulse width spread | A | 0.001 ps | 0.001 ps | 0.001 ps | 0 ps | ≤ 20 ps | pass |
| pulse_width | P against PB skew | A | 9.5 ps | 8.7 ps | 6.5 ps | 10.2 ps | none | report |
| div2_start | phase equal from both initial states | A | 1 | 1 | 1 | 1 | 1 | pass |
| div2_start | CLK250 rise to CK250A capture edge | A | 3.55 ns | 3.56 ns | 3.61 ns | 3.48 ns | 3.5 ± 0.3 ns | pass |
| div2_start | CK250B after CK250A | A | 1004 ps | 1004 ps | 1004 ps | 1004 ps | 1000 ± 100 ps | pass |
| mux2_window | capture with data 0.5 ns before and after CKC | A | ok | ok | ok | ok | ok | pass |
| mux2_window | glitches in the read windows | A | 0 | 0 | 0 | 0 | 0 | pass |
| mux2_window | CKC to Y | A | 242.9 ps | 212.8 ps | 199.8 ps | 262.3 ps | ≤ 300 ps | pass |
| mux2_window | stored-level droop | A | 64.2 mV | 53.9 mV | 46.4 mV | 68.7 mV | ≤ 50 mV (pending design target) | miss at cold_slow, hot_fast_low, slow_rc_low |
| ser4_slots | slot width spread, no mismatch | A | 0.19 ps | 0.39 ps | 0.16 ps | 0.23 ps | ≤ 20 ps | pass |
| leg_drive | 32-unit leg resistance | A | 217.7 Ω | 180.8 Ω | 218.4 Ω | 178.0 Ω | 198.4 Ω at typical | report |
| leg_drive | smallest resistor share of a leg | A | 0.826 | 0.788 | 0.847 | 0.768 | ≥ 0.75 | pass |
| leg_drive | slowest 20–80 % leg edge, eight weights | A | 23.9 ps | 23.6 ps | 21.0 ps | 25.2 ps | ≤ 100 ps | pass |
| pad_cap | pad_esd capacitance at mid-rail | C | 211.2 fF | 187.9 fF | 182.6 fF | 215.7 fF | 200 ± 20 fF | pass |
| segment_skew | skew across the eight weights | C | 0.25 ps | 0.63 ps | 0.81 ps | 0.25 ps | ≤ 10 ps | pass |
| segment_skew | TXP against TXN | C | 9.79 ps | 4.78 ps | 8.56 ps | 6.36 ps | ≤ 10 ps | pass |

## 4 Misses

One block misses at a crossed corner, and it was not mended in these runs.

| Miss | Corners | Note |
|---|---|---|
| mux2_latch stored-level droop over 50 mV | cold_slow, hot_fast_low, slow_rc_low | `doc/notes/mux2_latch-droop-crossed.md` |

The droop is the pending design target mux2-hold-droop, which already misses at the locked slow corner. The TXP against TXN skew stays inside 10 ps at every crossed corner, with 0.21 ps to spare at cold_slow. It still misses at the locked slow corner, as the pending item txp-txn-skew records.
