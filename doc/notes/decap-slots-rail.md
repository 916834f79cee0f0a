# decap: IP rail in the slots bench

The slice described here was later enlarged: its damped half now holds 384 gates behind 20 Ω, 81.3 pF a slice (doc/notes/rail-resonance.md). The figures below are those of the slice as it was then.

## 1 Design

Each decap slice is split into two halves that share VDD and VSS. The fast half supplies the current pulse that the legs draw at every unit interval, so it sits behind a small poly resistance. The damped half sits behind a resistance near the characteristic impedance of the package against the fast halves, and it damps the package resonance. The gates are thin-oxide nfet_01v8 in inversion, gate to VDD through the poly and source, drain and body to VSS. The halves are listed in the table below, with resistances from the kit's model at typical.

| Half | Gates | Gate strips (res_generic_po) | Resistance a slice | Capacitance a slice |
|---|---|---|---|---|
| Fast | 256 of 5 × 2 µm | 256 of 0.5 × 1 µm, 108 Ω each | 0.42 Ω | 20.5 pF |
| Damped | 128 of 5 × 4 µm | 16 of 0.5 × 6 µm, 650 Ω each | 41 Ω | 20.3 pF |

tx_analog keeps its twelve slices (xdec0 to xdec11), 489 pF in all at typical. The fast halves then hold 246 pF behind 0.035 Ω and the damped halves 244 pF behind 3.4 Ω.

The kit's MOS model is quasi-static and shows no channel resistance. Measured as a drain-source resistance at 10 mV in the kit's typical model, a 5 × 4 µm gate reads 2.79 kΩ at 1.8 V and a 5 × 2 µm gate 1.50 kΩ at 1.71 V. Fed from both ends, the channel of a gate adds a twelfth of that in series with its capacitance, about 0.49 Ω for the fast half of a slice, against 1.8 Ω for 128 gates of 5 × 4 µm in the same gate area. The fast half has 2 µm gates for that reason, and the damped half keeps 4 µm.

The slice's area is estimated from the netlist (no layout yet), with diffusion 0.29 µm either side of each gate as in its source and drain parameters. The table compares it with the single-path slice of commit 0dafecc.

| Figure, a slice | Single path (0dafecc) | Split |
|---|---|---|
| Gate area | 5120 µm² | 5120 µm² |
| Gates with their diffusion | 5862 µm² | 6234 µm² |
| Poly strip body | 1792 µm² | 176 µm² |
| Capacitance (decap_rail, typical, a twelfth) | 40.6 pF | 40.8 pF |

For the twelve slices, the capacitance rises by 2.3 pF at typical and the diffusion by about 4460 µm², and the poly strips shrink by about 19,400 µm².

## 2 The dip in the slots bench

The slots bench carries its own decap, six slices (xdec0 to xdec5 in benches/slots.sp), not the twelve of tx_analog. Since commit e7e8c91 lengthened each slice's strips from 7 to 14 µm for twelve slices, the bench's bank has been 243 pF behind 0.98 Ω, half the capacitance and twice the resistance of tx_analog's bank. Adding slices to tx_analog does not reach this bench, so the slice itself was changed.

The waveforms of `signoff sim signoff/lane.toml slots --corner C --samples 2` on the single-path slice were read back to currents. The package current follows from the rail through 1 nH and 0.1 Ω, and the IP's current is the package current less that of the bank (243 pF behind 0.98 Ω). Two events set the rail.

- Start. The serialiser starts toggling in the first 2 ns, and the package current rises from its operating-point value (3.5, 7.8 and 10.9 to 15.7 mA at typical, slow and fast) to its mean of 25.6, 23.6 and 27.9 mA, a step of 12 to 22 mA. This step rings the package and bank at about 230 MHz and gives the lowest rail of the run (1.710 V at 1.7 ns at typical, 1.650 V at 3.9 ns at slow, 1.813 to 1.819 V at 3.6 to 4.6 ns at fast). It falls before 8 ns, where the measurement starts, and by then the ring has fallen to a few millivolts.
- Every unit interval. Between 8 and 15 ns the rail dips once each unit interval, when the legs switch the pads, 240, 310 and 400 ps after each rising P edge at fast, typical and slow. The IP's current steps from about 18, 14 and 10 mA to a peak of 74 to 80, 65 to 71 and 58 to 60 mA, for 73, 95 and 115 ps at half height, which carries 5.0 to 7.0 pC a unit interval.

At fast, the mean rail sits 6 mV under the supply (27.9 mA through 0.2 Ω). The bank delivers about 46 mA of each pulse through its 0.98 Ω, which takes another 45 mV, and the bank's own droop and the start's remaining ring make up the 63 mV. The dip is therefore set by the series resistance of the bank at the unit-interval pulse, not by its capacitance or by the package resonance.

## 3 Choice of the arrangement

The package has 2 nH in its two leads. Against the bench's 243 pF, the characteristic impedance sqrt(L/C) is 2.9 Ω and the resonance is at 228 MHz. Against tx_analog's 487 pF they are 2.0 Ω and 161 MHz.

Damping the whole bank at sqrt(L/C) would put 2.9 Ω in the path of the pulse, about 165 mV for 57 mA, so more damping resistance alone makes the dip worse. Less resistance alone cuts the dip but leaves the resonance with a Q near 10 in the bench (0.07 Ω of bank and 0.2 Ω of package against 2.9 Ω), and its start ring would then decay with a time constant of 2L/R, about 15 ns, longer than the run. Samples whose start rings harder would then set the worst of ten.

The split bank serves both. The fast halves take the pulse, and the damped halves, equal to them in capacitance, damp the resonance of the package against the fast halves. For a damping branch of equal capacitance the lowest peak impedance comes with a resistance of about 1.45 times sqrt(L/C) of the undamped capacitance. sqrt(L/C) is 2.85 Ω against tx_analog's fast halves and 4.0 Ω against the bench's, so the optima are 4.1 and 5.8 Ω. Twelve damped halves give 3.4 Ω and the bench's six give 6.8 Ω, each within 20 % of its optimum.

The values were chosen by replaying the IP current of the fast run above through candidate banks behind the same package, in a short numerical model. The replay of the single-path bank read 62.5 mV against the run's 62.6 mV, and that of attempt 1 read 24 mV against the run's 29 mV.

## 4 Attempts

The attempts were run with a scratch configuration that includes signoff/lane.limits.toml, lists the lane's cells and the drawn pulse_gen and ser4 as signoff/lane.toml does, and takes the netlists from a folder holding the candidate decap, `signoff sim CONFIG slots --corner C --samples 2 -D netlists=FOLDER`. The chosen slice was then written to cells/decap.sch and run with `signoff sim signoff/lane.toml slots --corner C --samples 2`, the command that also ran the single-path slice before the change. The table gives the lowest rail of the two samples and its dip under the supply. The single-path slice is listed for reference, with the worst of ten samples from the CI run of commit 0dafecc.

| Slice | typical (1.80 V) | slow (1.71 V) | fast (1.89 V) |
|---|---|---|---|
| Single path, CI run of 0dafecc, worst of 10 | 1.743 V, 57 mV | 1.662 V, 48 mV | 1.825 V, 65 mV |
| Single path, 2 samples | 1.7473 V, 52.7 mV | 1.6623 V, 47.7 mV | 1.8270 V, 63.0 mV |
| Attempt 1, fast half of 128 gates of 5 × 4 µm behind 128 strips of 0.5 × 1 µm, damped half as in section 1 | 1.7735 V, 26.5 mV | 1.6885 V, 21.5 mV | 1.8607 V, 29.3 mV |
| Attempt 2 (chosen), as in section 1 | 1.7750 V, 25.0 mV | 1.6905 V, 19.5 mV | 1.8626 V, 27.4 mV |

Attempt 1 met the target, but its fast half of 4 µm gates would add 1.8 Ω of channel a slice that the model does not show. The replay put that at about 12 mV more in the bench. Attempt 2 moves the fast half to 2 µm gates, where the channel adds about 0.5 Ω, about 1.5 mV in the replay.

## 5 Results

The chosen slice was run at every corner with `signoff sim signoff/lane.toml slots --corner C --samples 2`, and at fast and typical with `--samples 10`. The table gives the rail range at the IP and the slot spread.

| Figure | typical | slow | fast |
|---|---|---|---|
| rail_min_v, 2 samples | 1.7750 to 1.7763 | 1.6905 to 1.6909 | 1.8626 to 1.8636 |
| rail_max_v, 2 samples | 1.8081 to 1.8112 | 1.7158 to 1.7161 | 1.8983 to 1.8990 |
| Worst dip and rise against the supply, 2 samples | −25.0 / +11.2 mV | −19.5 / +6.1 mV | −27.4 / +9.0 mV |
| slot_spread_ui, 2 samples | 0.0085 to 0.0114 | 0.0084 to 0.0163 | 0.0049 to 0.0075 |
| rail_min_v, worst of 10 samples | 1.7750 (25.0 mV) | not run | 1.8625 (27.5 mV) |
| slot_spread_ui, worst of 10 samples | 0.0281 | not run | 0.0187 |

The rail stays within 50 mV of the supply at every corner, with 22 mV of margin at fast.

The split slice adds a resistor and a transistor to each slice, and ngspice draws the mismatch of each device in the order of the deck, where the decap comes before the clock buffers. Every later device therefore gets a new draw, and the slot widths of each sample move by a few picoseconds. The single-path slice drawn as two electrically identical halves moved the slot widths of typical sample 1 by up to 3.1 ps. Over ten samples the worst slot spread is now 0.0281 UI at typical and 0.0187 UI at fast, against 0.0191 and 0.0132 UI in the CI run of 0dafecc, and the single-path slice run the same way at typical read 0.0191 UI. Both remain under the slot_spread row's 0.08 UI and the plan's 0.04 UI.

## 6 Slots bench with the lane's bank

The slots bench's six slices were a fault of the bench, left behind when tx_analog went to twelve slices, and it now carries the lane's twelve. On the split slice, `signoff sim signoff/lane.toml slots --corner fast --samples 2` then read a lowest rail of 1.8700 V (20 mV under the supply) and a slot spread of 0.0040 and 0.0121 UI. The other corners are in the CI runs that follow this change.
