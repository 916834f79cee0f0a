# pad_esd: zap current through every via, and wiring at the corners

## 1 Design

pad_esd is drawn by layout/pad_esd.tcl as in the earlier notes (pad_esd: drawn bond pad and ESD diodes, and pad_esd: passivation opening, corner wiring and strapped stripes), with the zap path redrawn so that every metal and via layer between a diode stripe and the bond pad stays below a short-pulse limit derived from the kit's own figures. The cell is 64.00 µm wide and 86.83 µm high (5557.1 µm² in signoff's LVS).

The changes are listed below.

| Part | Before (09203f4) | Now |
|---|---|---|
| Tap stripe width, stripe pitch | 0.41 µm, 1.20 µm | 0.91 µm, 1.70 µm |
| Junction gap, diode stripe | 0.27 µm, 0.25 × 9.5 µm | unchanged |
| Strap width, metal1 and metal2 | 0.46 µm | 0.71 µm |
| Riser, metal1 and metal2 | 0.8 µm wide, 12 via1 cuts | 1.0 µm wide, 27 via1 cuts (3 × 9) |
| Riser, metal3 | 0.8 µm wide, 10 via2 cuts | 0.9 µm wide, 14 via2 cuts (2 × 7) |
| via3 under each riser | 6 cuts in a 0.72 × 1.34 µm field under the bar | 14 cuts over the riser's full 2.9 µm, a metal4 finger joining it to the bar |
| Gap from stripe top to bond pad metal | 0.50 µm | 1.10 µm |
| Tap bar height, rail bus height | 0.41 µm, 1.46 µm | 0.91 µm, 1.96 µm |
| PAD to VDD comb beside D2 | none | 8 fingers of metal1 and metal2, 0.14 µm wide and apart, PAD fingers 7.4 µm long |

The taps are wider rather than the junction gap, because the gap sets the diode's path through the well to its tap. The tap bar along each rail bus has the taps' width, so the bus of metal1 to metal3 under it grows from 1.46 to 1.96 µm.

## 2 Short-pulse limit

The limit is the current density that heats a line adiabatically from 85 °C to its melting point during the zap. With the resistivity rising linearly, ρ(T) = ρ₀(1 + α(T − T₀)), the heat balance J²ρ(T) dt = c dT integrates to

J² t = c ln(1 + α(Tm − T₀)) / (ρ₀ α).

ρ₀ is the kit's sheet resistance times the layer's thickness, both from the kit's Magic technology (metal1 and metal2 0.125 Ω/sq at 0.36 µm, 4.5 µΩ·cm; metal3 and metal4 0.047 Ω/sq at 0.845 µm, 3.97 µΩ·cm; metal5 0.029 Ω/sq at 1.26 µm, 3.65 µΩ·cm). α is the first-order temperature coefficient of the kit's res_generic_m1 to m5 models (3.18 × 10⁻³ to 3.50 × 10⁻³ /K). The heat capacity is that of aluminium, 2.43 J/cm³·K, and Tm is 660 °C.

A 2 kV zap through 1.5 kΩ and 100 pF peaks at 1.33 A and decays with 150 ns. Its I²t equals that of a 75 ns rectangle at the peak. The limit is taken for the whole 150 ns at the peak current, which is twice the pulse's I²t. That factor covers a decay of up to 170 ns, a peak 10 % above 1.33 A and uneven sharing between the stripes. Heat lost to the oxide during the pulse is left out, which errs on the safe side.

The limits of each layer are listed below. layout/strap_current.py computes them from the same figures.

| Layer | ρ₀ | α | Limit, 150 ns | Melting, 75 ns rectangle |
|---|---|---|---|---|
| metal1, metal2 | 4.50 µΩ·cm | 3.18 × 10⁻³ /K | 3.43 × 10⁷ A/cm² | 4.85 × 10⁷ A/cm² |
| metal3, metal4 | 3.97 µΩ·cm | 3.42 × 10⁻³ /K | 3.60 × 10⁷ A/cm² | 5.09 × 10⁷ A/cm² |
| metal5 | 3.65 µΩ·cm | 3.50 × 10⁻³ /K | 3.74 × 10⁷ A/cm² | 5.29 × 10⁷ A/cm² |

Each via layer is held to the lower limit of the two metals that it joins (mcon, via1 and via2 to 3.43 × 10⁷ A/cm², via3 and via4 to 3.60 × 10⁷ A/cm²). A cut 0.3 to 0.5 µm tall between two metal plates reaches their temperature within a few nanoseconds, so the metal at its ends is taken to fail first. The kit gives each cut's resistance but not its material or thermal data, so this step is an assumption and was not derived.

The 6 × 10⁷ A/cm² of the earlier note, quoted from the literature for 200 ns pulses, is withdrawn. It is above the adiabatic melting point of the kit's metal1 for a 75 ns rectangle.

## 3 Current on the zap path

layout/strap_current.py reads the GDS and follows each diode stripe's share of the 1.33 A (166 mA for 8 stripes) up to the pad:

- Metal. A diode strap is probed every 0.1 µm along its stripe with the current collected below the probe, and a tap strap with the current collected above it. The riser is probed up to the opening with the whole stripe current. Layers joined by via rows share the current as their conductances do.
- Cuts. mcon on each diode and tap stripe, via1 to via3 in the riser (between the stripe's top and the opening, one pitch wide) and via4 under the bar, which carries the whole zap. The via rows along the straps are not counted, so each riser field carries the whole stripe current.

The worst rows of each layer are listed below, from `python3 layout/strap_current.py` on the GDS of commit 09203f4 and on that of commit 4ed86d6. D1 and D2 read the same.

| Layer | 09203f4 | Share of the limit | 4ed86d6 | Share of the limit |
|---|---|---|---|---|
| metal1 and metal2, diode and tap straps | 5.02 × 10⁷ A/cm² | 1.46 | 3.25 × 10⁷ A/cm² | 0.95 |
| metal3, riser | 1.40 × 10⁷ A/cm² | 0.39 | 7.7 × 10⁶ A/cm² | 0.21 |
| metal4, riser | 6.3 × 10⁶ A/cm² | 0.17 | 7.7 × 10⁶ A/cm² | 0.21 |
| metal5 over a riser | 6.8 × 10⁶ A/cm² | 0.18 | 4.8 × 10⁶ A/cm² | 0.13 |
| mcon, 26 cuts a stripe | 2.21 × 10⁷ A/cm² | 0.64 | 2.21 × 10⁷ A/cm² | 0.64 |
| via1 in the riser | 6.16 × 10⁷ A/cm², 12 cuts | 1.79 | 2.74 × 10⁷ A/cm², 27 cuts | 0.80 |
| via2 in the riser | 4.16 × 10⁷ A/cm², 10 cuts | 1.21 | 2.97 × 10⁷ A/cm², 14 cuts | 0.86 |
| via3 in the riser | 6.93 × 10⁷ A/cm², 6 cuts | 1.92 | 2.97 × 10⁷ A/cm², 14 cuts | 0.82 |
| via4 under the bar, 1.33 A | 1.60 × 10⁷ A/cm², 13 cuts | 0.44 | 1.09 × 10⁷ A/cm², 19 cuts | 0.30 |

The rail bus under each tap bar (metal1 to metal3, 1.96 µm high) is not on the cell's zap path, because the lane decides where the current leaves it. If the whole 1.33 A left one end of a bus, its metal3 would carry 4.6 × 10⁷ A/cm² (1.27 of its limit), and with the current taken off at both ends 0.64 of it. The lane must therefore join each bus at both ends or along its length.

tests/test_pad_layout.py holds every row below its limit and requires metal1 to metal4 and every cut layer on the path. On the GDS of 09203f4 it fails for D1 and D2 (via3 first, at 1.92 of its limit), and on that of 4ed86d6 it passes. tests/test_strap_current.py checks the script on a small drawn cell with known cut counts and sections.

## 4 Wiring at the corners

`make layout` still extracts the cell flat in Magic's ngspice(), ngspice(hrhc) and ngspice(lrlc) styles into build/layout/pad_esd_wiring.txt. The corner method has changed. Each net pair's nominal wiring is now scaled by the corner style's value over the midpoint of the two corner styles, so the slow corner never reads a pair below nominal and the fast corner never above it. The nominal style uses other same-layer fringe offsets than the corner styles, and the old ratio of corner style to nominal let the low style raise PAD to VDD by 8 % at fast. A pair that the high style reads below the low style (VDD to VSS in the cell now, 22.25 against 22.64 fF) is kept at nominal at both corners.

benches/pad_wiring.py holds the method. It fails when the table is missing or unreadable, when the netlist holds a wiring pair that the table lacks, when a pair's nominal value differs by more than 2 % from the table's (a table from another drawing), and when the netlist holds no extracted pad_esd. Every bench that holds pad_esd applies it: pad_cap and pad_hbm, the lane's model and link (benches/lane.py), rail (benches/rail.py), and slots and return_loss, which are now command benches of benches/pad_bench.py that run the same decks. segment_skew still holds the cell with nominal wiring.

The wiring tables are listed below, in fF.

| Pair | 09203f4, typical / high / low | 4ed86d6, typical / high / low |
|---|---|---|
| PAD to VDD | 47.16 / 57.51 / 51.10 | 59.93 / 73.26 / 65.36 |
| PAD to VSS | 90.63 / 109.69 / 89.65 | 93.80 / 114.11 / 92.04 |
| VDD to VSS | 16.62 / 16.69 / 16.36 | 22.62 / 22.25 / 22.64 |

pad_cap at each corner is listed below, from `signoff sim signoff/pad.toml pad_cap --corner C -j 1`. The old method's figures are those of the earlier note (commit 4437c1d), and the cell of 09203f4 was run with the new method by placing its GDS and table in build/layout on the tree of commit 0f47648.

| Cell and method | Typical | Slow | Fast | Slow less fast |
|---|---|---|---|---|
| 09203f4, ratio to nominal | 184.07 fF | 219.68 fF | 180.86 fF | 38.8 fF |
| 09203f4, midpoint of the corner styles | 184.07 fF | 202.17 fF | 166.01 fF | 36.2 fF |
| 4ed86d6, midpoint of the corner styles | 200.00 fF | 219.67 fF | 180.38 fF | 39.3 fF |

With the new method the old cell is 14 fF under 180 fF at fast. The redrawn cell holds 180 to 220 fF by 0.38 fF at fast and 0.33 fF at slow.

## 5 Margin

A margin of 5 fF at both ends needs a spread of at most 30 fF between slow and fast, and the cell cannot reach it with its 60 × 70 µm opening and 8 stripes in each diode. The parts that no drawing of the wiring can change already take most of it. With the new method the bond pad (about 47 fF, mostly area and fringe to the substrate) moves by about ±15 %, D1's junction by 8.4 fF and D2's by 4.0 fF, about 27 fF between them. The straps, risers and buses that the zap needs add about 10 fF more, and the lowest-spread capacitance in the kit's styles, same-layer coupling in metal1 and metal2 at minimum space, still moves by ±3 to ±4 % with its fringe. Centring the cell at 200 fF then leaves a spread of 39 to 40 fF. An opening of 50 × 60 µm would take about 3 fF off the spread (a flat extraction of the drawing with the smaller opening), which is still short of 30 fF. The 5 fF margin is therefore not met, and the row's own limits of 180 to 220 fF hold by 0.33 fF.

## 6 Failures and attempts

Each attempt was judged by the flat extraction of section 4 plus the junction capacitances of the old cell (46.27, 52.48 and 40.11 fF at typical, slow and fast), with the new method, and by layout/strap_current.py. Those that were taken were run with signoff afterwards. The attempts are listed in order.

| Attempt | Cell | pad_cap, typical / slow / fast | Result and cause |
|---|---|---|---|
| 1 | Risers of section 1 with 0.46 µm straps and a metal3 strap with a via2 row over the 4 µm of each stripe where its current leaves, 0.27 µm gap | 191.97 / 211.87 / 172.12 fF (signoff sim) | every layer within its limit, but out at fast with a spread of 39.7 fF. The metal3 straps' fringe to the neighbouring metal1 and metal2 straps moves by about ±25 %. Dropped |
| 2 | Bond pad rim of 1.0 µm | none | the metal4 bar under the rim is then too short for a via4 cut, so the pad was left open from the diodes. Dropped |
| 3 | Junction gap 0.52 µm, 0.71 µm straps, no metal3 strap | 185.14 / 203.95 / 166.39 fF | within every limit (straps at 0.95), spread 37.6 fF, centred 15 fF low |
| 4 | Attempt 3 with 10 D2 stripes | about 203 / 223 / 183 fF with the two junctions added | out at slow. Dropped |
| 5 | Attempt 3 with the PAD to VDD comb, 8 fingers, PAD fingers 8.4 µm | 199.89 / 219.38 / 180.44 fF (signoff sim, commit 0f47648) | holds by 0.44 and 0.62 fF |
| 6 | Attempt 5 with a 0.27 µm gap and 0.91 µm taps, PAD fingers 7.4 µm | 200.00 / 219.67 / 180.38 fF (signoff sim, commit 4ed86d6) | holds by 0.33 and 0.38 fF. Taken |

Attempt 6 replaced attempt 5 because a wider junction gap lengthens each diode's path through the well to its tap, which no bench or estimate here models. Attempt 6 keeps the gap of the cell as it was.

## 7 Checks

The checks on the cell of commit 4ed86d6 are listed below.

| Check | Result |
|---|---|
| `signoff run signoff/pad.toml` on the tree of 4ed86d6 | SIGNOFF PASS |
| DRC, KLayout deck and Magic drc(full) | 0 |
| LVS | 2 devices and 3 ports match |
| pad_cap, typical / slow / fast | 200.00 / 219.67 / 180.38 fF |
| Planted fault pad_d2_stripe_count (rebased onto the 0.91 µm taps) | caught by pad_cap, 247.55 to 297.64 fF |
| pad_hbm, plain models at 1.33 A, D1 typical / slow / fast | 1.011 / 0.944 / 1.034 V |
| pad_hbm, plain models at 1.33 A, D2 typical / slow / fast | 1.073 / 0.966 / 1.121 V |
| tests/test_pad_layout.py on the GDS of 09203f4 | 2 failed (D1 and D2 zap current) |
| tests/test_pad_layout.py on the GDS of 4ed86d6 | 14 passed |

pad_hbm comes from `signoff sim signoff/pad.toml pad_hbm --corner C -j 1` on the tree of 4ed86d6. The straps are wider and the risers carry more cuts, so the hand estimate of the series resistance in the earlier note is now high for the metal. It was not redone.

## 8 Lane

The lane's benches were run on the tree of commit 4ed86d6 (return_loss on that of a1c60bc, section 9) with `signoff sim signoff/lane.toml BENCH --corner C -j 1`. For comparison, each was also run on the same tree with the wiring at nominal, through a configuration outside the project that ran the old plain decks (return_loss, slots) or set SIGNOFF_CAP to typ for the command (link, rail). The figures are listed below.

| Bench and corner | Corner wiring | Nominal wiring, same tree | Row |
|---|---|---|---|
| link, slow | 0 errors in 134 symbols, eye height 192.0 mV, eye width 0.531 UI, level mismatch 0.9735, model 4.1 % from the transistors | 0 errors, 191.8 mV, 0.531 UI, 0.9726, 3.0 % | every lane row met |
| rail, fast | droop 44.97 mV, peak 26.06 mV | 44.97 mV, 26.06 mV | ≤ 50 mV |
| rail, slow / typical | droop 32.46 / 37.08 mV, peak 19.80 / 22.78 mV | not run | ≤ 50 mV |
| slots, slow, worst of 10 samples | 0.04959 UI | 0.04957 UI | ≤ 0.08 UI |
| slots, fast / typical, worst of 10 samples | 0.02132 / 0.03048 UI | not run | ≤ 0.08 UI |
| return_loss, fast | sdd22 -20.77 dB, 86.74 Ω at 1 GHz, edges 21.9 ps | -20.64 dB, 86.70 Ω, 22.2 ps | none |
| return_loss, slow / typical | sdd22 -16.99 / -21.99 dB, edges 36.2 / 28.3 ps | not run | none |

The link at slow took 7.4 CPU minutes for the transistor lane. The pad's wiring moves by 13 fF at slow and fast against nominal, which the lane's rows barely see. segment_skew was not converted and still holds the cell with nominal wiring.

## 9 return_loss as a command bench

The first run of return_loss through pad_bench.py read a swing of 1.94 V at fast against 2.04 V from the plain deck on the same tree. The deck set `.param vdd=1.8` after the corner's header, and the later definition won, so the DAC ran from 1.8 V at every corner. A plain deck gets vdd from signoff in place of its own, which is why the old runs were right. The line is gone from the deck, and pad_bench.py now refuses a deck that sets any parameter of the corner's header. The rerun at fast reads 2.044 V, as the plain deck does.
