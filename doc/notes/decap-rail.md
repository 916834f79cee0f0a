# decap: rail decoupling of the IP

The slice described here was later enlarged: its damped half now holds 384 gates behind 20 Ω, 81.3 pF a slice (doc/notes/rail-resonance.md). The figures below are those of the slice as it was then.

## 1 Design

The decap cell is one slice in two halves across VDD and VSS, both of thin-oxide nfet_01v8 gates in inversion with source, drain and body to VSS. The fast half is 256 gates of 5 × 2 µm, each gate to VDD through a res_generic_po strip of 0.5 × 1 µm. The damped half is 128 gates of 5 × 4 µm, whose gates reach VDD through sixteen strips of 0.5 × 6 µm. tx_analog carries twelve slices, so the fast halves hold 246 pF behind 0.035 Ω and the damped halves 244 pF behind 3.4 Ω. The fast halves supply the legs' current pulse at every unit interval, and the damped halves damp the package resonance (`doc/notes/decap-slots-rail.md`). The kit's MOS model is quasi-static and shows no channel resistance, about 0.49 Ω a slice for the fast half's 2 µm gates.

The bench decap_rail drives the twelve slices alone and behind the package model (1 nH and 0.1 Ω in each of VDD and VSS). It is run with a scratch configuration that includes signoff/lane.toml and adds the deck as a bench, `signoff sim CONFIG decap_rail --corner C`. The table gives its figures for the split slice. decap_esr_ohm is now the real part of the whole bank at 100 MHz, where the damped halves add to it, and not the resistance in series with the fast halves.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| decap_pf (10 MHz) | 489.3 | 485.4 | 491.8 |
| decap_esr_ohm (100 MHz) | 0.80 | 0.98 | 0.66 |
| rail_z_peak_ohm | 5.56 | 5.55 | 5.81 |
| rail_f_peak_mhz | 178 | 191 | 174 |
| rail_z_251mhz_ohm | 3.32 | 3.84 | 2.98 |

The single-path slice of commit 0dafecc (256 gates of 5 × 4 µm, each behind a 0.5 × 14 µm strip, 487 pF behind 0.5 Ω for twelve) read 487.0 pF, 0.50 Ω, a peak of 6.08 Ω at 162 MHz and 2.22 Ω at 251 MHz at typical. The split bank's peak is lower and higher in frequency, and at 251 MHz its impedance is higher, because the damped halves no longer shunt the package there as the old bank's 0.5 Ω did.

## 2 First cut

The first cut had six slices, 243 pF behind 0.50 Ω, which put the package resonance at 229 MHz with 11.9 Ω at its peak and 9.4 Ω at 251 MHz. In the lane at typical the rail at the IP then read 1.7557 to 1.8169 V over the compared symbols. Its ripple carried the 250 MHz line at about 8 mV, and a dip of 20 to 30 mV at most unit intervals.

The supply current of that run was taken back to the IP by removing the decap's own current, and the rail was recomputed for other banks behind the same package. The recomputed minimum at typical was 1.770 V with 406 pF at 0.5 Ω and 1.774 V with 487 pF at 0.4 Ω, and a damping resistance between 0.3 and 0.5 Ω changed it by less than 2 mV. The bank was doubled to twelve slices, which moves the resonance to 162 MHz, clear of the 250 MHz clocks, and keeps 0.5 Ω in series.

## 3 Results

The six-slice cut was run at every corner for the project's README (commit 905830c), and its rail at fast read 1.838 to 1.919 V, 52 mV under the 1.89 V supply, outside the plan's 50 mV. The twelve-slice single-path bank was run with `signoff sim signoff/lane.toml link --corner C` with the codes that the logic trained on the model at that corner. The table gives the rail at the IP over the compared symbols and the link figures.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Supply | 1.80 V | 1.71 V | 1.89 V |
| rail_min_v | 1.7700 | 1.6842 | 1.8568 |
| rail_max_v | 1.8105 | 1.7174 | 1.9017 |
| Worst dip and rise against the supply | −30.0 / +10.5 mV | −25.8 / +7.4 mV | −33.2 / +11.7 mV |
| symbol_errors of 134 compared | 0 | 0 | 0 |
| eye_height_mv | 219.4 | 184.0 | 252.2 |
| eye_width_ui | 0.516 | 0.516 | 0.531 |
| rlm | 0.970 | 0.938 | 0.977 |
| energy_pj_per_bit | 10.75 | 8.89 | 13.06 |
| lane_cpu_minutes | 12.9 | 9.6 | 14.9 |

The CPU minutes were taken with three to five other lane runs sharing the machine.

The link bench has not been run on the split slice. The IP current of a typical link run on the single-path bank (rail_min_v 1.7689) was replayed through the split bank behind the same package, and the rail's lowest point from 20 ns to the end of the run rose from 1.769 to about 1.777 V.
