# rail: the IP rail under a pattern at the package resonance

## 1 Design

The package (1 nH and 0.1 Ω in each of VDD and VSS) resonates with the IP's decap inside the data band. The SST DAC draws its least current at the outer codes and its most at the mid codes, so a symbol pattern that alternates groups of outer and inner symbols drives the resonance directly. The bench rail (`python3 benches/rail.py`, decks rail_clocks.sp and rail.sp) drives it at every corner and prints the rail's largest dip below the supply and largest rise above it at the DAC, with the repeat rate of each.

The bench holds the blocks listed below.

| Part | In the bench |
|---|---|
| Predrivers and legs | the sixteen of the lane, eight weights a side as in the segment level, on the IP rail |
| Predriver inputs | one PWL source each through 250 Ω, 80 ps edges centred on the serialiser output's measured edge phase, TXN on the complement bits |
| Pads and load | both pad_esd cells, 40 fF of bus each, 100 Ω across the pads |
| Package | 1 nH and 0.1 Ω in each of VDD and VSS, from an ideal source at the corner's supply |
| Grid and decap | the twelve decap slices behind met4 straps of the kit's res_generic_m4 (section 2) |
| Clocks and serialisers | their supply current, measured at the corner and replayed between the rails |

The clock and serialiser current is measured by rail_clocks.sp at the same corner, in the same run. It holds the four clock buffers, the pulse generator (extracted), both dividers, the 32 latch muxes and the eight ser4 (one segment in full, the other seven as one seven-fold chain), with their wire estimates. Every ser4 output toggles at every unit interval, as it does under the pattern, and drives a predriver and a 32-unit leg on a separate supply, so that only the clocks and serialisers are measured. The run lasts 24 ns, and the current of the last 8 ns (one CLK125 period) is averaged over 25 ps steps and replayed every 8 ns. The script fails the run when the mean of that period differs from the period before by more than 3 %. The replayed mean is 5.95, 5.68 and 6.32 mA at typical, slow and fast.

Each symbol is an outer symbol when the repeat phase lies in the first half of its period, else an inner one. Outer symbols hold code 127, so the DAC draws 9 mA and switches nothing. Inner symbols alternate between codes 63 and 64, which flips B0 to B4 and T1, so the DAC draws its highest static current and switches half of its units at every unit interval. At fast the IP then draws 16.5 mA over outer groups and 35.5 mA over inner groups at 100 MHz, a swing of 19 mA (first version of the bench, section 6). This is the worst case of the pattern. Outer symbols that toggle between 0 and 127 would switch every unit and narrow the swing, and inner symbols held at 63 leave out the switching current.

The repeat rate is swept over the 16 rates listed below, each whole within the measuring window. A period of 23/2 symbols sends six outer and six inner symbols, then six and five.

| Period in symbols | 20/3 | 7 | 15/2 | 8 | 17/2 | 9 | 19/2 | 10 | 21/2 | 11 | 23/2 | 12 | 13 | 14 | 16 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Rate (MHz) | 300 | 286 | 267 | 250 | 235 | 222 | 211 | 200 | 190 | 182 | 174 | 167 | 154 | 143 | 125 | 100 |

Each rate runs for 48 symbols (24 ns) and is measured over its last 24 symbols (12 ns), which hold at least one whole repeat and one CLK125 period. The transient is 384 ns. The whole bench costs 3.9 to 4.5 CPU minutes a corner, the clock run included, measured with two runs side by side on two cores, so the three corners add about 13 CPU minutes to CI.

## 2 Floorplan and grid

Nothing is drawn yet, so the grid is estimated from the floorplan below. TXP and TXN sit between the VDD and VSS bond pads, and the DAC sits right behind the four pads, so the package lands on the DAC's rails. The serialisers and clocks sit behind the DAC on the same rails. The twelve slices stand in four rows of three, two rows on either side of the DAC, each row running outward from it. A VDD strap and a VSS strap of met4, each half a slice wide, cover every row, and each slice is reached through the slices nearer the DAC. One slice of strap is then two squares in each rail, whatever the slice's size. The resistances follow from the kit's met4 sheet resistance, as listed below.

| Corner | met4 sheet resistance | One slice of strap, each rail | Three slices of a row, each rail |
|---|---|---|---|
| typical | 0.046 Ω/sq | 0.092 Ω | 0.28 Ω |
| slow | 0.053 Ω/sq | 0.106 Ω | 0.32 Ω |
| fast | 0.039 Ω/sq | 0.078 Ω | 0.23 Ω |

The bench enters each segment as a res_generic_m4 of two squares (80 × 40 µm for the 80 µm slice, 110 × 55 µm for the 110 µm slice), so the kit sets its value at each corner. Vias, the slices' own met1 and the DAC's side rails that feed the second row of each side are left out. The grid damps the resonance as well as adding resistance, so the floorplan moves the result. In a linear replay of the fast IP current (section 6) the slices of section 3 read 45.9 mV in four rows of three, 50.4 mV in two rows of six and 44.9 mV in six rows of two.

## 3 Failing case and fix

The design of commit fb628ff has twelve slices of 40.8 pF. In decap_rail its rail impedance peaks at 5.56, 5.55 and 5.81 Ω at 178, 191 and 174 MHz (typical, slow, fast), and the rail bench reads the dips and rises below at commit 53e2fda.

| Figure | typical | slow | fast |
|---|---|---|---|
| rail_droop_mv | 61.04 | 49.45 | 75.82 |
| rail_droop_rate_mhz | 174 | 190 | 167 |
| rail_peak_mv | 46.24 | 38.06 | 59.41 |
| rail_peak_rate_mhz | 167 | 182 | 167 |

The rail leaves the 50 mV budget at typical and fast, and nearly at slow.

The fix triples the damped half of every slice and halves its resistance, which lowers the peak impedance toward 2.5 Ω. The fast half, which supplies the legs' current at every unit interval, is unchanged. The halves of a slice are listed below.

| Half | Gates | Gate strips (res_generic_po) | Resistance a slice | Capacitance a slice |
|---|---|---|---|---|
| Fast, unchanged | 256 of 5 × 2 µm | 256 of 0.5 × 1 µm | 0.42 Ω | 20.5 pF |
| Damped, before | 128 of 5 × 4 µm | 16 of 0.5 × 6 µm | 41 Ω | 20.3 pF |
| Damped, after | 384 of 5 × 4 µm | 32 of 0.5 × 6 µm | 20 Ω | 60.8 pF |

Twelve damped halves then hold 731 pF behind 1.7 Ω. More damped capacitance lowers the peak, and the damping resistance was chosen for the lowest peak against it (section 6). The channel of 384 gates of 4 µm in parallel adds about 0.6 Ω a slice in series, which the kit's quasi-static model does not show, 3 % of the damping resistance.

The area is estimated from the netlist, with diffusion 0.29 µm either side of every gate as in its source and drain parameters. The table gives it for a slice.

| Figure, a slice | Before | After |
|---|---|---|
| Gates with their diffusion | 6234 µm² | 12096 µm² |
| Poly strip bodies | 176 µm² | 224 µm² |
| Capacitance (decap_rail, typical, a twelfth) | 40.8 pF | 81.3 pF |

The twelve slices gain 486 pF at typical (489.3 to 975.5 pF) and about 70,900 µm² (0.071 mm²) of gates, diffusion and strips, before taps and spacing.

## 4 Results

The fix is commit 7b438ed. decap_rail was run with `signoff sim signoff/lane.toml decap_rail --corner C`, and its figures are listed below with those of commit fb628ff.

| Figure | typical | slow | fast |
|---|---|---|---|
| decap_pf, before / after | 489.3 / 975.5 | 485.4 / 967.7 | 491.8 / 980.7 |
| rail_z_peak_ohm, before / after | 5.56 / 2.58 | 5.55 / 2.61 | 5.81 / 2.70 |
| rail_f_peak_mhz, before / after | 178 / 135 | 191 / 155 | 174 / 126 |
| rail_z_251mhz_ohm, before / after | 3.32 / 1.72 | 3.84 / 2.08 | 2.98 / 1.48 |

The highest impedance from 100 to 300 MHz (rail_z_band_ohm) is the peak itself at every corner, before and after.

The rail bench was run at 7b438ed with `signoff sim signoff/lane.toml rail --corner C`. The table gives its figures.

| Figure | typical | slow | fast |
|---|---|---|---|
| rail_droop_mv | 36.42 | 31.71 | 44.25 |
| rail_droop_rate_mhz | 125 | 143 | 100 |
| rail_peak_mv | 22.52 | 19.11 | 26.33 |
| rail_peak_rate_mhz | 125 | 143 | 125 |
| rail_cpu_minutes | 4.13 | 3.89 | 4.31 |

Both figures hold within 50 mV at every corner, with 5.8 mV to spare at fast. At fast the worst dip now falls at the sweep's lowest rate, because the resonance has moved to 126 MHz. The fast case was run once more at 100, 91, 83, 71 and 62.5 MHz (64-symbol spans, outside CI), and the dip fell from 44.7 mV at 100 MHz to 36.0 mV at 62.5 MHz, so the sweep's edge is the worst.

## 5 Lane after the change

The slots bench carries the lane's twelve slices, and was run at 7b438ed with `signoff sim signoff/lane.toml slots --corner C` (ten mismatch samples). The table gives its figures beside those of the CI run of fe030b3, which the README quotes.

| Figure | typical | slow | fast |
|---|---|---|---|
| slot_spread_ui, worst of 10, before / after | 0.0283 / 0.0277 | 0.0362 / 0.0358 | 0.0196 / 0.0191 |
| rail_min_v, after | 1.7850 to 1.7854 | 1.6975 to 1.6977 | 1.8729 to 1.8733 |
| rail_max_v, after | 1.8023 to 1.8045 | 1.7126 to 1.7130 | 1.8950 to 1.8953 |

The rail in the slots bench now dips 15, 13 and 17 mV below the supply. With the old slice it dipped 18 mV at typical in a nominal run at fb628ff (`signoff sim signoff/lane.toml slots --corner typical --samples 0`, lowest 1.7819 V) and 20 mV at fast in the note "decap: IP rail in the slots bench", section 6.

The link bench's IP supply rises from zero through the package, and with the new decap its 8 ns ramp failed at fast. At 7b438ed, `signoff sim signoff/lane.toml link --corner fast` stopped at 4.1 ns with "Timestep too small" in a pad diode. The inrush into twice the capacitance lifted rail_vss 0.13 V above the pads, whose channel holds them near ground. The first 12 ns were rerun with gmin 1e-9 S, with method gear and with a relative tolerance of 3e-3, and each stopped at the same point. The ramp was stretched to 16 ns at commit 5f3fb2d, which quarters the inrush's bounce, and reset and the end of the run moved 8 ns later with it. Typical and slow had run through on the 8 ns ramp at 7b438ed (eyes 229.23 and 194.89 mV, rail 1.7810 to 1.8067 V and 1.6941 to 1.7149 V).

The whole lane was run at 5f3fb2d with `signoff sim signoff/lane.toml link --corner C`, one corner at a time. The table gives its figures beside those of the CI run of fe030b3 in the datasheet. That run read model_error_pct at the model's own sampling phase, and the lane's phase has been used since 0c29fe7, so that row is not alike. For that row, the link bench was also run on fb628ff with the same command, at typical and fast. It read a model error of 2.832 and 1.946 %, with worst eyes of 230.25 and 257.99 mV and the rail at 1.7768 to 1.8120 and 1.8636 to 1.9022 V. At fast the lane's sampling phase moved from 0.000 UI at a latency of 12 UI to 0.984 UI at 11 UI, one step of the phase grid earlier, while the eyes moved by 0.3 mV. The model is read at the lane's phase, so its error rose to 4.81 %, well inside the 20 % of model_agreement.

| Figure, before / after | typical | slow | fast |
|---|---|---|---|
| Symbol errors of 134 compared | 0 / 0 | 0 / 0 | 0 / 0 |
| eye_height_mv | 230.2 / 229.25 | 194.5 / 194.74 | 258.0 / 257.72 |
| eye_width_ui | 0.547 / 0.547 | 0.531 / 0.531 | 0.547 / 0.547 |
| rlm | 0.998 / 0.994 | 0.976 / 0.977 | 0.994 / 0.991 |
| energy_pj_per_bit | 11.20 / 11.21 | 9.28 / 9.28 | 13.56 / 13.59 |
| model_error_pct | 4.0 / 3.28 | 3.7 / 1.70 | 4.3 / 4.81 |
| IP rail, lowest to highest (V) | 1.777 to 1.812 / 1.7810 to 1.8067 | 1.690 to 1.718 / 1.6941 to 1.7149 | 1.864 to 1.902 / 1.8679 to 1.8953 |
| lane_cpu_minutes, after | 17.21 | 14.91 | 18.40 |

Every row of the lane holds. The eyes move by less than 1 mV and the energy by less than 0.03 pJ/bit, and the rail over the compared symbols narrows from 35, 28 and 38 mV to 26, 21 and 27 mV peak to peak. The 8 ns of added ramp cost up to 1.4 CPU minutes a corner (15.84 against 17.21 at typical).

The planted fault leg_pullup_unscaled fails training_done on the model bench, whose block decks (timing, legs_dc, pad, step) hold no decap, so the change cannot move its outcome. It was not rerun.

## 6 Attempts

The first version of the bench carried two rows of six slices along the pad edge, 19 rates of 64 symbols, the clock current replayed at 10 ps and a 10 ps step limit. At fast it read 74.1 mV and 53.1 mV and took 11.6 CPU minutes. Replaying the clock current at 25 ps with a 50 ps step limit moved no window by more than 0.1 mV and took 4.4 minutes. The present 16 rates of 48 symbols with the relaxed tolerance moved no window by more than 3 mV (75.8 against 75.5 mV worst) and take 2.2 minutes for the transient.

The candidates were chosen on a linear replay. The IP current of that first fast run was taken through a 0 V source at the DAC, and the rail was recomputed in the frequency domain for candidate banks behind the package and grid, with the slices as linear fast and damped halves. The replay read 74.0 mV against the run's 74.0 mV for the bank of fb628ff in that floorplan. The candidates are listed below in four rows of three at fast, each with the damping resistance, of 15, 20 and 30 Ω (10, 15 and 20 Ω for 512 gates), that gave the lowest dip. The bench's figures for 512 gates come from the bench's fast decks and stimulus run in ngspice outside signoff, with that slice in the cell netlist.

| Slice (fast gates, damped gates, damped resistance) | Bank | Replay dip / rise | Bench dip / rise |
|---|---|---|---|
| 256, 128, 41 Ω (fb628ff) | 489 pF | 74.6 / 55.5 mV | 75.82 / 59.41 mV |
| 256, 256, 30 Ω | 733 pF | 53.6 / 35.9 mV | not run |
| 384, 256, 30 Ω | 856 pF | 51.3 / 35.8 mV | not run |
| 256, 384, 20 Ω (chosen) | 977 pF | 45.9 / 27.4 mV | 44.25 / 26.33 mV |
| 256, 512, 15 Ω | 1220 pF | 41.8 / 22.8 mV | 39.82 / 23.09 mV |

More fast gates help little, because the legs' current at every unit interval is set mostly by the capacitance near the DAC and the grid in front of it, while the dip at the resonance needs damped capacitance. The slice of 512 damped gates gains 4.4 mV for another 35,000 µm², so 384 was kept. A larger damping resistance on the fast half lowered the peak impedance slightly but raised the dip, by 2 mV at 2 Ω a slice.
