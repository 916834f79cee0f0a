# pad_esd: diode islands and pad capacitance

## 1 Design

Each pad carries two kit diodes as the IP's secondary ESD protection. diode_pw2nd_05v5_esd (n+ in p-well) takes the pad to VSS, and diode_pd2nw_05v5_esd (p+ in n-well) takes it to VDD. Both are drawn as arrays of 0.45 × 0.45 µm islands, the smallest diode that the kit's device generator draws. An island has 8.9 µm of junction perimeter per µm² of area, twice as much as a 0.45 µm stripe, so the perimeter that carries the ESD current comes with little area. The two junctions make up the pad's 200 fF on their own, with no MIM capacitor.

## 2 Sizes

The diode sizes are listed below. The kit's ESD models scale the area by 1.54, so the drawn area is entered divided by 1.54.

| Device | Model | Islands | Drawn area | Entered area | Perimeter |
|---|---|---|---|---|---|
| D1, pad to VSS | diode_pw2nd_05v5_esd | 84 (7 × 12) | 17.0 µm² | 11.05 | 151.2 µm |
| D2, VDD to pad | diode_pd2nw_05v5_esd | 707 (7 × 101) | 143.2 µm² | 92.97 | 1272.6 µm |

D1 is held at the 150 µm minimum, because its junction moves by about ±18 % between the slow and fast corners. D2 makes up the rest of the 200 fF, and more than half of its capacitance sits on its sidewall, which moves by only about ±8 %. D2 must stay between 706 and 708 islands to hold the pad within 200 fF ± 10 %.

## 3 Pad capacitance

The capacitance at mid-rail and 1 GHz is measured with `signoff sim signoff/lane.toml pad_cap --corner C` for each corner C, with the pad biased at half of the corner's own supply. The design attempts and their results are given in the table. Attempt 5 is the cell as it stands.

| Attempt | Pad network | typical | slow | fast | Result |
|---|---|---|---|---|---|
| 1 | Stripes on the plain models, D1 4 × 0.45 × 18.5 µm, D2 20 × 0.45 × 20 µm | 199.99 | 221.96 | 178.78 | out at slow and fast |
| 2 | Two 33.3 µm² diodes and an 8 × 8 µm MIM, plain models | 200.0 | 228.3 | 173.4 | out, and the slots bench stopped at its operating point |
| 3 | Attempt 1 on the ESD models | 200.0 | 222.0 | 178.8 | out at slow and fast |
| 4 | Stripes on the kit's 5 V ESD models (diode_pw2nd_05v5_esd_v5, diode_pd2nw_05v5_esd_v5), D2 19 × 0.45 × 20 µm | 199.66 | 219.99 | 179.57 | out at fast |
| 5 | Islands on the ESD models (section 2) | 199.89 | 219.57 | 180.57 | holds |

Every capacitance in the kit's corner files is larger at slow than at fast. The junction capacitances rise at ss and fall at ff, the MIM, metal and field-oxide capacitances rise with cap high, and the slow corner adds 85 °C and a smaller reverse bias. The only capacitance that moves the other way is the gate oxide (6 % thicker at ss), as in the kit's varactor, and a gate on the pad is not acceptable for ESD. The vpp fringe capacitors are not in the model set that signoff loads, and their cap-high factors (+13 to +20 %) would widen the spread in any case. The row can therefore be held only by putting as little capacitance as possible on the elements that move most. Each element was measured alone in signoff's corner headers, and the table gives its change against typical.

| Element | slow | fast |
|---|---|---|
| pw2nd junction area | +18.6 % | −18.2 % |
| pw2nd sidewall | +14.9 % | −16.3 % |
| pd2nw junction area | +10.5 % | −9.6 % |
| pd2nw sidewall | +7.6 % | −8.0 % |
| pd2nw sidewall, 11v0 junction of the 5 V model | +7.1 % | −7.6 % |
| MIM | +13.6 % | −12.7 % |

With 0.45 µm stripes D1 adds 37.0 fF at typical and moves by ±6.6 fF, which leaves D2 no size that holds both ends (attempts 1 and 3). The 5 V models have a flatter sidewall and a smaller D1 (34.6 fF), but stripes still reach only ±10.1 % (attempt 4). Islands cut D1 to 21.6 fF, which moves by ±3.8 fF, and raise the sidewall share of D2 from 39 % to 56 %, so attempt 5 holds at +9.8 % and −9.7 %. The margin is 0.43 fF at slow and 0.57 fF at fast. The same pair measures 210.4 fF at cold_slow and 188.5 fF at hot_fast_low, with signoff's headers set to those crossed corners. The wiring from the pad to the diodes will add field-oxide capacitance, which moves by ±19 %, so D2 must be resized on the extracted cell, and the row may not hold there.

The transients that carry the pads finish at every corner with attempt 5. The figures below were printed by `signoff sim signoff/lane.toml segment_skew --corner C` and `signoff sim signoff/lane.toml slots --corner C --samples 0`. Their values also depend on ser4 and predrv, which were changing at the time of these runs.

| Corner | seg_skew_ps | txp_txn_skew_ps | ser4_q_qb_skew_ps | slot_spread_ui | pad_delay_ps |
|---|---|---|---|---|---|
| typical | 0.28 | 6.79 | 10.32 | 0.0024 | 305.2 |
| slow | 0.49 | 16.17 | 8.1 | 0.0025 | 384.55 |
| fast | 0.89 | 9.1 | 13.06 | 0.0019 | 237.55 |

## 4 ESD budget

A 2 kV human-body-model zap drives at most 2 kV / 1.5 kΩ = 1.33 A. A positive zap from the pad to VSS flows through D2 into VDD, and a negative zap from the pad to VDD flows from VSS through D1. In both cases the pad ring's rail clamp, outside this IP, takes the current from one rail to the other, so it must sink 1.33 A at its peak. The diodes carry the current forward. The table gives their capacity at the usual 10 to 30 mA per µm of junction perimeter.

| Device | Perimeter | Capacity at 10 mA/µm | Capacity at 30 mA/µm | Needed |
|---|---|---|---|---|
| D1 | 151.2 µm | 1.5 A | 4.5 A | 1.33 A |
| D2 | 1272.6 µm | 12.7 A | 38.2 A | 1.33 A |

Every island has one contact, so a zap through D1 puts about 16 mA on each of its 84 contacts. Current crowds at the corners of a small island more than along a stripe, so the low end of the per-perimeter range is the one to assume for D1. The kit's diode models carry no failure current, so no bench checks these figures.
