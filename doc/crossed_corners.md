# aster-lane block benches at crossed corners

## 1 Corners

The three locked corners of `signoff/lane.limits.toml` move devices, passives, supply and temperature together. The block benches are also run at seven corners that break this pairing, so that a block which relies on it shows up before the lane does. The crossed corners are listed below.

| Corner | Devices | Resistors and capacitors | VDD | Temperature |
|---|---|---|---|---|
| cold_slow | ss | high | 1.89 V | 0 C |
| hot_fast_low | ff | low | 1.71 V | 85 C |
| fast_rc_high | ff | high | 1.8 V | 27 C |
| slow_rc_low | ss | low | 1.8 V | 27 C |
| hot_ff | ff | low | 1.89 V | 85 C |
| hot_sf | sf | nominal | 1.89 V | 85 C |
| hot_fs | fs | nominal | 1.89 V | 85 C |

fast_rc_high and slow_rc_low set the passives against the transistors. The three hot corners at the top of the supply are where stored levels leak and couple fastest, and hot_sf and hot_fs also pull the NMOS and PMOS apart. None of these corners is in a configuration under `signoff/`, so CI never runs them.

## 2 Runs

`make crossed` runs `scripts/crossed.py`. The script writes `build/crossed/crossed.toml` (kind models, kit sky130, the corners above, and the `[library]`, the drawn cells' layout keys and the deck benches of `signoff/lane.toml`, without the lock) and calls `signoff sim build/crossed/crossed.toml BENCH --corner NAME` for each pair, two runs at a time unless `--jobs` asks for more. Each run's deck loads the kit's models of its corner with the listed supply and temperature, and pulse_gen and ser4 are simulated as their extracted cells, as in the lane. Each block is covered by its shortest bench: clkbuf by clkbuf_edge, div2 by div2_start, mux2_latch by mux2_window, pulse_gen by pulse_width, ser4 by ser4_slots, predrv and sst_leg by leg_drive, pad_esd by pad_cap, and the segment by segment_skew. The script leaves every printed figure in `build/crossed/figures.csv` and the judged rows in `build/crossed/judged.csv`, and exits non-zero on a miss or a missing figure.

The figures come from the runs below.

| Run | Command | Source |
|---|---|---|
| D | `python3 scripts/crossed.py --jobs 3` | commit 66b8bbc (the working tree differed only in the script's `--jobs` bound) |
| E | `signoff sim build/crossed/crossed.toml BENCH --corner NAME` for clkbuf_edge, pulse_width and div2_start at each corner | commit 0dafecc, the widened clkbuf |
| F | `signoff sim build/crossed/crossed.toml mux2_window --corner NAME` at each corner | working tree on a0196f1, the latch mux with keepers on its masters |
| G | `python3 scripts/crossed.py --bench pulse_width --jobs 4` | working tree after commit 4842a3c, equal to commit 0c29fe7 in every file it ran: pulse_width with its vectors built by index |
| H | `python3 scripts/crossed.py --bench mux2_window --jobs 2` | commit c2e3b36, the drawn mux2_latch with its am pull-down MNAMKW at 0.3 um |
| H0 | the command of run H at hot_ff, hot_sf and hot_fs | a copy of commit 7c1c401 with the script and bench of c2e3b36, the drawn mux2_latch with MNAMKW at 1.0 um |
| I | `python3 scripts/crossed.py --bench mux2_window --corner hot_sf --corner hot_fs --jobs 1` | commit 0445147, mux2_window with the lane's clock tree and droop judged only in captured cycles |

Run D covered every bench, 32 runs in 5796 CPU seconds. It found clkbuf's rise at slow_rc_low 0.28 ps over 60 ps with the drawn pulse_gen's clock bus, and the same bench read 65.1 ps at the locked slow corner. clkbuf was widened in commit 0dafecc (`doc/notes/clkbuf-edge-rate.md`), and run E repeats the three benches that hold clkbuf on it. Earlier runs of this table, on the schematic pulse_gen and ser4 and on the pad diodes before the islands, are in the history of this file. Runs H and H0 cover only mux2_window, the other benches were not run at the three hot corners. Run G repeats pulse_width after its P/PB offsets were found folded by ngspice's compose, which had merged a negative offset into the one before it and printed 6.4 and 6.2 ps at cold_slow and slow_rc_low. Its widths and spreads equal those of run E.

## 3 Results

The figures at the first four crossed corners are listed below against the targets of README section 4 and the plan's budgets. A result of "report" marks a figure with no bound at the corners.

| Bench | Figure | Run | cold_slow | hot_fast_low | fast_rc_high | slow_rc_low | Target | Result |
|---|---|---|---|---|---|---|---|---|
| clkbuf_edge | 20–80 % rise at pulse_gen | E | 49.1 ps | 48.9 ps | 44.4 ps | 52.7 ps | ≤ 60 ps | pass |
| clkbuf_edge | 20–80 % fall at pulse_gen | E | 40.6 ps | 42.6 ps | 37.9 ps | 44.4 ps | ≤ 60 ps | pass |
| clkbuf_edge | 20–80 % rise at pulse_gen, before the widening | D | 56.2 ps | 54.7 ps | 50.2 ps | 60.3 ps | ≤ 60 ps | miss at slow_rc_low, mended in E |
| pulse_width | P0 width (P0..P3 equal) | G | 496.8 ps | 485.6 ps | 489.3 ps | 494.4 ps | 500 ps | report |
| pulse_width | pulse width spread | G | 0.061 ps | 0.054 ps | 0.049 ps | 0.066 ps | ≤ 20 ps (design target, row 40 ps) | pass |
| pulse_width | P against PB skew | G | 12.3 ps | 7.3 ps | 5.3 ps | 12.1 ps | none | report |
| div2_start | phase equal from both initial states | E | 1 | 1 | 1 | 1 | 1 | pass |
| div2_start | CLK250 rise to CK250A capture edge | E | 3.55 ns | 3.56 ns | 3.61 ns | 3.48 ns | 3.5 ± 0.3 ns | pass |
| div2_start | CK250B after CK250A | E | 1004 ps | 1004 ps | 1004 ps | 1004 ps | 1000 ± 100 ps | pass |
| ser4_slots | slot width spread, no mismatch | D | 0.032 ps | 0.024 ps | 0.019 ps | 0.047 ps | ≤ 20 ps (design target, row 40 ps) | pass |
| ser4_slots | Q against QB skew | D | 2.4 ps | 9.6 ps | 6.8 ps | 4.0 ps | none | report |
| leg_drive | 32-unit leg resistance | D | 217.7 Ω | 180.8 Ω | 218.4 Ω | 178.0 Ω | 198.4 Ω at typical | report |
| leg_drive | smallest resistor share of a leg | D | 0.826 | 0.788 | 0.847 | 0.768 | ≥ 0.75 | pass |
| leg_drive | slowest 20–80 % leg edge, eight weights | D | 23.9 ps | 23.6 ps | 21.0 ps | 25.2 ps | ≤ 100 ps | pass |
| pad_cap | pad_esd capacitance at mid-rail | D | 210.4 fF | 188.5 fF | 183.9 fF | 214.2 fF | 200 ± 20 fF | pass |
| segment_skew | skew across the eight weights | D | 0.29 ps | 0.55 ps | 0.75 ps | 0.27 ps | ≤ 10 ps | pass |
| segment_skew | TXP against TXN | D | 1.49 ps | 5.94 ps | 4.52 ps | 5.28 ps | ≤ 10 ps | pass |

The latch mux was run at all seven corners in run H, and at the three hot corners before its keeper change in run H0. Its figures are listed below.

| Figure | Run | cold_slow | hot_fast_low | fast_rc_high | slow_rc_low | hot_ff | hot_sf | hot_fs | Target | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| capture with data 0.5 ns before and after CKC | H | ok | ok | ok | ok | ok | ok | ok | ok | pass |
| glitches in the read windows | H | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| CKC to Y | H | 259.6 ps | 220.5 ps | 208.2 ps | 281.4 ps | 189.2 ps | 224.2 ps | 214.4 ps | ≤ 300 ps | pass |
| stored-level droop | H | 44.4 mV | 37.1 mV | 35.2 mV | 45.7 mV | 41.2 mV | 44.2 mV | 35.7 mV | ≤ 50 mV | pass |
| stored-level droop, MNAMKW at 1.0 um | H0 | – | – | – | – | 55.0 mV | 55.9 mV | 35.7 mV | ≤ 50 mV | miss at hot_ff and hot_sf, mended in H |
| stored-level droop, schematic with keepers | F | 15.5 mV | 17.5 mV | 17.0 mV | 4.4 mV | – | – | – | ≤ 50 mV | pass |
| stored-level droop, schematic before the keepers | D | 64.2 mV | 53.9 mV | 46.4 mV | 68.7 mV | – | – | – | ≤ 50 mV | miss, mended in F |

## 4 Misses

Two blocks missed at a crossed corner in run D, and the drawn latch mux at two hot corners in run H0. clkbuf's rise at slow_rc_low was mended by widening the buffer (run E). The latch mux's droop was mended by keepers on its master nodes (run F).

| Miss | Corners | Note |
|---|---|---|
| clkbuf rise over 60 ps, mended | slow_rc_low (60.3 ps), and 65.1 ps at the locked slow corner | `doc/notes/clkbuf-edge-rate.md` |
| mux2_latch stored-level droop over 50 mV, mended | cold_slow, hot_fast_low, slow_rc_low, and 68.4 mV at the locked slow corner | `doc/notes/mux2_latch-droop-crossed.md`, `doc/notes/mux2_latch-droop-keeper.md` |
| drawn mux2_latch stored-level droop over 50 mV, mended | hot_ff (55.0 mV), hot_sf (55.9 mV), and 51.7 mV at the locked fast_hot corner | note "mux2_latch: master hold at fast, 1.89 V, 85 C" |

Runs F to H0 drove the clock pins through 120 fF behind 200 Ω. Run I drives them through the lane's clock tree (div2's output stage, the 1 mm line with eight ck250buf taps and the segment's pins), judges droop only in captured cycles at least 50 ps beyond the setup and hold needs, and prints the setup need. Its figures are listed below, and the note "mux2_latch under the lane's clock tree" compares them with the locked corners.

| Figure | hot_sf | hot_fs | Target | Result |
|---|---|---|---|---|
| CKC to Y | 235.6 ps | 211.6 ps | ≤ 300 ps | pass |
| select to B | 242.7 ps | 276.6 ps | none | report |
| setup need | 150.9 ps | 142.8 ps | none | report |
| hold need | -21.1 ps | -54.9 ps | none | report |
| stored-level droop | 47.56 mV (xdelayed.bl, cycle 27) | 39.19 mV (xdelayed.yb, cycle 43) | ≤ 50 mV | pass |
| glitches in the read windows | 0 | 16 | 0 | miss at hot_fs |

At hot_fs Y reaches the B value late for the read windows, which now count the tree's delay, so every glitch there is in the B phase.

Run J is the same bench on the clock tree as built (one inverting local stage through segment_clocks), with the read windows where ser4 reads in the lane (section 9.1 of the datasheet) and the walks of 15 ps steps down to 30 ps of setup and 240 ps of hold, `scripts/crossed.py --bench mux2_window --corner hot_sf --corner hot_fs --corner hot_ff --corner cold_slow --jobs 2` on commit 7f53c32. Every cell holds its Y in the read windows and the glitch at hot_fs is gone.

| Figure | hot_sf | hot_fs | hot_ff | cold_slow | Target | Result |
|---|---|---|---|---|---|---|
| Y in the read windows, both cell kinds | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | pass |
| CKC to Y | 208.6 ps | 226.8 ps | 187.6 ps | 235.1 ps | none | report |
| select to B | 266.1 ps | 260.6 ps | 222.2 ps | 298.5 ps | none | report |
| setup need | 158.7 ps | 146.1 ps | 121.6 ps | 199.3 ps | none | report |
| hold need | -55.9 ps | -47.7 ps | -44.8 ps | -75.4 ps | none | report |
| stored-level droop | 43.3 mV (xdelayed.bl, cycle 31) | 39.7 mV (xdelayed.yb, cycle 49) | 44.7 mV (xdelayed.yb, cycle 47) | 41.9 mV (xdelayed.bl, cycle 25) | ≤ 50 mV | pass |
| glitches in the read windows | 0 | 0 | 0 | 0 | 0 | pass |

With the keepers the schematic's droop read at most 17.6 mV at the locked and crossed corners. The drawn cell reads more, at most 45.7 mV (slow_rc_low) across the seven crossed corners of run H, after its am pull-down was shortened. The TXP against TXN skew stays inside 10 ps at every crossed corner on the extracted ser4, at most 5.94 ps at hot_fast_low. Run D was made on the clkbuf before its widening, and every bench that holds clkbuf was repeated in run E.
