# pad_esd: diode stripes and pad capacitance

## 1 Design

Each pad carries two kit diodes as the IP's secondary ESD protection. diode_pw2nd_05v5 (n+ in p-well) takes the pad to VSS, and diode_pd2nw_05v5 (p+ in n-well) takes it to VDD. Both are drawn as narrow stripes, so that the junction perimeter, which carries the ESD current, is large for the capacitance it adds. The two junctions make up the pad's 200 fF on their own, and the MIM capacitor of the first cut has been removed.

## 2 Sizes

The diode sizes are listed below. Every stripe is 0.45 µm wide, the narrowest diode that the kit allows.

| Device | Model | Stripes | Area | Perimeter |
|---|---|---|---|---|
| D1, pad to VSS | diode_pw2nd_05v5 | 4 × 18.5 µm | 33.3 µm² | 151.6 µm |
| D2, VDD to pad | diode_pd2nw_05v5 | 20 × 20 µm | 180 µm² | 818 µm |

D1 is held at the 150 µm minimum, because its junction capacitance moves by about ±18 % between the slow and fast corners. D2 is given the rest of the 200 fF, because its capacitance moves by only about ±9 %. Most of D2's capacitance sits on its sidewall, which moves least.

## 3 Pad capacitance

The capacitance at mid-rail and 1 GHz was measured on the schematic with `signoff sim signoff/lane.toml pad_cap --corner C` for each corner C. The pad is biased at half of the corner's own supply. The table gives the results.

| Corner | Supply, temperature | pad_cap_ff | Against 200 fF |
|---|---|---|---|
| typical | 1.80 V, 27 °C | 199.99 | 0.0 % |
| slow | 1.71 V, 85 °C | 221.96 | +11.0 % |
| fast | 1.89 V, 0 °C | 178.78 | −10.6 % |

The plan's tolerance of ±10 % at every corner is not met at slow and fast. It cannot be met with the kit's corners while D1 has 150 µm of perimeter. At 0.45 µm of width D1 adds 37 fF at typical, and its corner spread alone forces D2 to be at least 164.3 fF at typical for fast to stay above 180 fF, but at most 161.2 fF for slow to stay below 220 fF. A MIM capacitor moves by ±13 % between the cap corners, so any MIM share widens the spread further. The closest balance, with D2 cut by about 0.4 fF, gives ±10.8 % at both ends. The typical value was kept at 200 fF instead.

The diodes were then moved to the kit's ESD models (diode_pw2nd_05v5_esd and diode_pd2nw_05v5_esd), because the plain models' picoohm series resistance stopped the transients that carry the pads (doc/notes/slots-pad-diode.md). Those models scale the area by 1.54, so the areas are entered as 21.62 and 116.9 µm² for the same drawn junctions. The same bench then reads 200.0, 222.0 and 178.8 fF at typical, slow and fast (`signoff sim signoff/lane.toml pad_cap --corner C`), as the plain models did. A variant with two 33.3 µm² diodes and an 8 × 8 µm MIM was tried on the plain models: it read 200.0, 228.3 and 173.4 fF and stopped the slots bench at its operating point, so it was dropped. The item pad-cap-spread stays on the pending list.

## 4 ESD budget

A 2 kV human-body-model zap drives at most 2 kV / 1.5 kΩ = 1.33 A. A positive zap from the pad to VSS flows through D2 into VDD, and a negative zap from the pad to VDD flows from VSS through D1. In both cases the pad ring's rail clamp, outside this IP, takes the current from one rail to the other, so it must sink 1.33 A at its peak. The diodes carry the current forward. The table gives their capacity at the usual 10 to 30 mA per µm of junction perimeter.

| Device | Perimeter | Capacity at 10 mA/µm | Capacity at 30 mA/µm | Needed |
|---|---|---|---|---|
| D1 | 151.6 µm | 1.5 A | 4.5 A | 1.33 A |
| D2 | 818 µm | 8.2 A | 24.5 A | 1.33 A |

The kit's diode models carry no failure current, so no bench checks these figures.
