# pad_esd: passivation opening, corner wiring and strapped stripes

The zap path, the short-pulse limit of section 6 and the corner method of section 3 were changed later. The note pad_esd: zap current through every via, and wiring at the corners describes the cell as it now stands.

## 1 Design

pad_esd is drawn by layout/pad_esd.tcl as before (doc/notes/pad_esd-drawn.md), with three changes. The bond pad has its passivation opening, every diode and tap stripe is strapped in metal1 and metal2 over its whole length, and the cell is sized so that pad_cap holds at every corner with the wiring extracted in the kit's capacitance corners. The cell is 64.00 µm wide and 85.73 µm high.

The bond pad has a 60 × 70 µm opening (76/20). Metal5 reaches 2.0 µm beyond it on every side. Metal4 lies only under the bottom rim, as a bar across the two diode blocks that takes the risers and is joined to metal5 by via4. Nothing lies under the opening.

The diodes are listed below. D1 and D2 now have the same size.

| Diode | Model | Stripes | Stripe | Area | Perimeter | Edge facing a contacted tap |
|---|---|---|---|---|---|---|
| D1, PAD to VSS | sky130_fd_pr__diode_pw2nd_05v5 | 8 | 0.25 × 9.5 µm | 19.0 µm² | 156.0 µm | 152 µm |
| D2, VDD to PAD | sky130_fd_pr__diode_pd2nw_05v5 | 8 | 0.25 × 9.5 µm | 19.0 µm² | 156.0 µm | 152 µm |

Every stripe, diode or tap, carries a strap of metal1 and metal2, each 0.46 µm wide, joined by a row of via1 along the contacted length. Neighbouring straps are 0.14 µm apart in both layers. A diode strap runs into its riser (metal1 to metal3, 0.8 µm wide, two cuts) 0.08 µm above the stripe, and via3 joins the riser to the metal4 bar. A tap strap runs down into the rail bus of metal1 to metal3 under the tap bar.

## 2 Failures and causes

| Finding | Failing case | Cause |
|---|---|---|
| No opening | The GDS held no 76/20 shape, so the pad could not be bonded and DRC had no pad layer to check | The kit's Magic technology marks glass as locked (a leading minus in its planes section), and Magic drops paint on a locked layer without a message |
| Nominal wiring at every corner | pad_cap read 200.52, 210.90 and 190.16 fF, with 130.6 fF of wiring at every corner | signoff extracts the cell once, with Magic's nominal capacitances; the wiring is two thirds of pad_cap and moves with the capacitance corner |
| Narrow metal out of each stripe | A stripe's whole zap current left on one metal1 finger 0.23 µm wide, 1.0 × 10⁸ A/cm² in D1 and 2.0 × 10⁸ A/cm² in D2 at 1.33 A | The fingers were drawn at minimum width to keep the coupling to the tap fingers down |

## 3 Fixes

The script unlocks glass (`tech unlock glass`) just before it paints the opening. tests/test_pad_layout.py reads build/layout/pad_esd.gds and checks that it holds exactly one glass shape, a 60 × 70 µm rectangle inside the metal5 plate with 2 µm to spare.

`make layout` also extracts the written GDS, flat, in Magic's ngspice(), ngspice(hrhc) and ngspice(lrlc) styles (layout/wiring.tcl) and writes the wiring capacitance of each net pair in each style to build/layout/pad_esd_wiring.txt (layout/wiring.py). pad_cap and pad_hbm are command benches (benches/pad_bench.py). The script scales every wiring capacitor of the extracted cell by its net pair's ratio of the corner's style to the nominal one, chosen by SIGNOFF_CAP (typ, high or low), and runs the deck on the result. It fails when the table is missing, unreadable, or lacks a net pair that the extracted cell holds. A redraw therefore carries its own corner wiring, and the fault run rebuilds the table with the layout.

The straps of section 1 carry each stripe's current. layout/strap_current.py reads the GDS and finds the metal that crosses the top of every diode stripe and the bottom of every tap stripe, where the whole stripe current flows. The layout test holds that current density below the limit of section 6 at the 1.33 A peak.

## 4 Capacitance in the corner styles

The styles move the capacitances by very different amounts. Same-layer coupling between neighbouring wires moves least, and both corner styles read it above nominal, while area and fringe capacitance to the substrate and to the layers below move by 20 to 30 % or more. The table below gives the parts of the pad that were extracted on their own, and the junctions measured with signoff's corner headers.

| Part | Typical | Slow | Fast | Slow less fast |
|---|---|---|---|---|
| Bond pad with the metal4 ring of the old cell | 63.5 fF | 76.0 fF | 56.0 fF | 31 % |
| Bond pad, metal4 under the bottom rim only | 47.5 fF | 57.2 fF | 41.9 fF | 32 % |
| D1 junction, 8 stripes | 23.6 fF | 27.8 fF | 19.4 fF | 35 % |
| D2 junction, 8 stripes | 22.7 fF | 24.7 fF | 20.7 fF | 18 % |
| One more D2 stripe with 0.32 µm straps | 7.6 fF | 8.5 fF | 7.3 fF | 16 % |
| Metal1 comb, 0.14 µm fingers 0.30 µm apart, per finger | 0.89 fF | 1.00 fF | 0.86 fF | 15 % |

The window of 180 to 220 fF allows 40 fF between slow and fast, 20 % of its middle. The bond pad and D1 spend more than that share, so the rest of the cell must move less, and every part found moves by at least 15 %. The cell was therefore sized on its spread first and centred afterwards.

## 5 Attempts

Each attempt was judged by the flat extraction of section 3 plus the junctions' capacitance for each µm² and µm in signoff's corner headers. The sum agrees with signoff's pad_cap to 0.01 fF. The attempts are listed in order.

| Attempt | Cell | pad_cap, typical / slow / fast | Result and next step |
|---|---|---|---|
| 0 | The cell as it was, with corner wiring | 200.51 / 231.17 / 178.96 fF | out at slow and fast, 52.2 fF between them |
| 1 | D1 cut to 8 stripes, straps 0.32 µm in metal1 and 0.50 / 0.42 µm in metal2, risers from the stripe top | 198.3 / 234.7 / 187.8 fF | 46.9 fF between slow and fast; narrower metal2 (0.32 µm) gave 186.8 / 215.4 / 172.0 fF, out at fast |
| 2 | Attempt 1 with 0.32 µm straps and a PAD to VSS comb in metal1 beside D1 | best 2.3 fF outside at both ends | the comb moves by 15 %, no less than a stripe, so it cannot narrow the spread; dropped |
| 3 | Straps 0.46 µm at 0.14 µm spacing in both layers, metal4 only as a bar across the diode blocks, metal5 2.0 µm beyond the opening | 184.07 / 219.68 / 180.86 fF | holds; taken |

In attempt 3 the wider straps at minimum spacing turned most of the coupling between straps into same-layer coupling, which moves least. Dropping the metal4 ring removed 16 fF of pad capacitance that moves by 31 %, and the shorter bar with the narrower rim a further 5.5 fF, which left 38.8 fF between slow and fast. Other parameters were scanned around attempt 3 with the same method: stripes of 9.0 to 9.3 µm, 7 D2 stripes, a 2.7 µm rim, a wider stripe pitch (1.50 and 1.82 µm with 0.61 and 0.76 µm straps) and 0.46 µm risers. They left 38.8 to 40.2 fF between slow and fast, and none gave a larger margin at the worse end.

## 6 HBM metal

The limit taken for the straps is 6 × 10⁷ A/cm², the short-pulse critical current density for AlCu interconnect under 200 ns pulses given in High-Current Failure Model for VLSI Interconnects under Short-Pulse Stress Conditions (IEEE Electron Device Letters, 1997), in its results section. The figure is quoted and was not checked against the paper here. Adiabatic heating of AlCu to its melting point in 150 ns gives the same order, about 6 × 10⁷ A/cm². The metal thicknesses are those of the kit's layer stack (metal1 and metal2 0.36 µm, metal3 0.845 µm).

The strap figures below were printed by `python3 layout/strap_current.py` on commit d0696a5, and those of the old cell by the same script on its GDS.

| Strap | Current at 1.33 A | Section | Density | Share of the limit |
|---|---|---|---|---|
| Old cell, D1 finger (metal1 0.23 µm) | 83 mA | 0.083 µm² | 1.0 × 10⁸ A/cm² | 1.67 |
| Old cell, D2 finger (metal1 0.23 µm) | 166 mA | 0.083 µm² | 2.0 × 10⁸ A/cm² | 3.35 |
| D1 and D2 diode and tap straps (metal1 and metal2, 0.46 µm each) | 166 mA | 0.331 µm² | 5.0 × 10⁷ A/cm² | 0.84 |
| Riser (metal1 to metal3, 0.8 µm) | 166 mA | 1.25 µm² | 1.3 × 10⁷ A/cm² | 0.22 |

An HBM pulse heats the metal as a 75 ns rectangle at its peak current would (1.5 kΩ and 100 pF, I²t = I²τ/2), so the comparison with the 200 ns figure is on the safe side. The straps cannot be wider at the 1.2 µm stripe pitch, and D1 was cut to 8 stripes for pad_cap, which doubles the current of each D1 strap. The rail bus under each tap bar (1.46 µm of metal1 to metal3, 2.3 µm²) would carry 5.8 × 10⁷ A/cm² if the whole zap left it at one end. Where the lane joins the buses, it must take the current off along their length or widen them.

## 7 Results

The figures below come from `signoff run signoff/pad.toml` on commit 4437c1d, which ended SIGNOFF PASS, and from `signoff sim signoff/pad.toml pad_hbm --corner C` on the tree of commit 1e69021.

| Check | Before | After |
|---|---|---|
| DRC, KLayout deck and Magic drc(full) | 0, with no pad layer in the GDS | 0, pad.2 checked on the opening |
| LVS | 2 devices, 3 ports | 2 devices, 3 ports (16 extracted stripes) |
| pad_esd.area_um2 | 5698.3 | 5486.7 |
| pad_esd.wiring_fF, nominal | 146.0 | 154.4 |
| pad_cap, corner wiring, typical / slow / fast | 200.51 / 231.17 / 178.96 fF | 184.07 / 219.68 / 180.86 fF |
| D1 forward voltage at 1.33 A, plain model, typical / slow / fast | 0.99 / 0.92 / 1.01 V | 1.01 / 0.94 / 1.03 V |
| D2 forward voltage at 1.33 A, plain model, typical / slow / fast | 1.07 / 0.97 / 1.12 V | 1.07 / 0.97 / 1.12 V |
| Planted fault pad_d2_stripe_count | caught | caught, 255.0 / 303.1 / 253.7 fF |

pad_cap holds by 0.32 fF at slow, 0.86 fF at fast and 4.07 fF at typical. The margin is within the accuracy of any extraction, and a change to the cell that adds wiring will need the spread of section 4 checked first. The old cell's figures with corner wiring come from `signoff sim signoff/pad.toml pad_cap` on the tree of commit cb0a654.

The series resistance was estimated as in the older note, section 4, with contacts counted in the new GDS (224 diode and 277 tap contacts in each diode) and the straps' sheet resistance over a third of their length. D1 now has D2's contact count with the implants swapped, so its n+ and p+ contacts give 3.06, 4.27 and 2.01 Ω at typical, slow and fast. The straps, via rows and risers give 0.28, 0.37 and 0.23 Ω for each diode.

| Corner | D1 path | D1 at 1.33 A | D2 path | D2 at 1.33 A |
|---|---|---|---|---|
| typical | 3.34 Ω | 5.4 V | 3.70 Ω | 6.0 V |
| slow | 4.64 Ω | 7.1 V | 5.12 Ω | 7.8 V |
| fast | 2.24 Ω | 4.0 V | 2.47 Ω | 4.4 V |

With half of D1's contacts, D1's path at 1.33 A rises from 3.5 to 5.4 V at typical, and the straps lower D2's from 6.5 to 6.0 V. For a positive zap against VSS the rail clamp may now hold VDD at most 5.7 V above VSS at typical and 2.4 V at slow, against D1's modelled breakdown of 11.7 and 10.2 V. For a negative zap against VDD it may hold at most 7.3 V against D2's 12.7 V.

## 8 Checks on the cell as it was

Each new check was run on a copy of the tree at the start of this work (commit 7c1c401), with the cell built by `make layout`.

| Check | Result on the cell as it was |
|---|---|
| tests/test_pad_layout.py, glass shape, size and enclosure | 3 failed, no 76/20 shape |
| tests/test_pad_layout.py, strap current density | 2 failed, 1.0 × 10⁸ and 2.0 × 10⁸ A/cm² |
| pad_cap with corner wiring | 231.17 fF at slow and 178.96 fF at fast, outside 180 to 220 fF |

## 9 Lane

The lane uses the same pad_cap command bench. `signoff sim signoff/lane.toml pad_cap return_loss --corner slow -j 1` on the tree of commit 4437c1d gave pad_cap 219.68 fF, sdd22 at 1 GHz of -17.19 dB, 120.6 Ω differential at 1 GHz and 35.5 ps edges, against -17.0 dB, 120.4 Ω and 35.9 ps in the datasheet's table, in 4.9 CPU minutes. The lane's transient and ac benches, and the model's pad capacitance, still simulate the extracted cell with nominal wiring at every corner, which at slow reads about 190 fF where pad_cap with corner wiring reads 219.7 fF.
