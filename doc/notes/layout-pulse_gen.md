# pulse_gen layout

## 1 Floorplan

The slot pulse generator is drawn by layout/pulse_gen.tcl in Magic, in batch, from the kit's nfet_01v8 and pfet_01v8 generator cells. `make layout` writes build/layout/pulse_gen.gds and pulse_gen.mag, and the extracted netlist (capacitance only) replaces the schematic in every bench that holds the cell. The cell is 112.4 um wide and 19.6 um high.

The cell is one row of PMOS over one row of NMOS, in the manner of a standard cell. The VSS rail lies at the bottom and the VDD rail at the top, each an m1 bar over a tap strip across the whole width, and one n-well covers the PMOS row and the well taps. Every PMOS diffusion starts on one line and every NMOS diffusion ends on another, so all gate contacts face the 7 um channel between the rows. The clock bus runs along the middle of that channel.

From left to right the cell holds P0, PB0, P1, PB1, P2, PB2, P3 and PB3, each a half of 13.8 um. A half is the local inverter that makes its third input, the third first-stage device, the two clocked first-stage columns, then the three inverters, with an m1 output column after each stage. The output column of one stage turns into the gate strap of the next just above the bus. The third device sits at the rail end of the first stage's series stack (below MNB in a P half, above MQA in a PB half), and its middle stripe joins the stack in m2 (ser4 and pulse_gen with the phases stopped, section 1).

The device sizes are those of build/xschem/pulse_gen.spice. The generator's w is the width of one finger, so the script passes W/nf.

| Stage | PMOS (W um / fingers) | NMOS (W um / fingers) |
|---|---|---|
| P first stage, MPA MPB / MNA MNB | 4 / 1 each | 1.8 / 1 each |
| P third input, MPC / MNC | 0.42 / 1 | 3.6 / 2 |
| P local inverter, MPE / MNE | 0.84 / 1 | 0.42 / 1 |
| PB first stage, MQA MQB / MRA MRB | 5.8 / 1 each | 2.2 / 1 each |
| PB third input, MQC / MRC | 13 / 2 | 0.42 / 1 |
| PB local inverter, MPQE / MNQE | 0.84 / 1 | 0.42 / 1 |
| Inverter 1 | 2.4 / 1 | 1 / 1 |
| Inverter 2 | 8 / 2 | 3.6 / 2 |
| Inverter 3 (output) | 26 / 4 | 11 / 4 |

## 2 Symmetry

The four paths are drawn by one Tcl procedure at a fixed pitch, so they are alike device for device and wire for wire. P_k and PB_k share the same inverter chain drawing, so the eight outputs have the same driver, column and load.

The bus holds nine m2 tracks at 0.6 um pitch, CK0, CK90, CK180 and CK270 alternating with five VSS shields. Every track runs the full width, and the shields are tied to VSS at both ends. Each clocked gate strap crosses all nine tracks and drops one via onto its own clock, so a clock line carries one gate of each kind (NAND a, NAND b, NOR c, NOR d) and two local inverters, and crosses the same wires in every path. Within the bus only vertical wires cross, so every internal node of a path crosses all four clocks once and none runs along one of them.

The table below gives the capacitance on each net, summed from the extracted netlist.

| Nets | Capacitance (fF) |
|---|---|
| CK0, CK90, CK180, CK270 | 26.22, 26.13, 26.13, 26.20 |
| P0 to P3, PB0 to PB3 | 8.78 each |
| pn, qn (first-stage outputs), per path | 5.17, 5.54, within 0.003 |
| py, qy (third-stage inputs), per path | 8.02, within 0.002 |

CK0 and CK270 lie on the tracks nearest the channel edges and carry 0.09 fF more than the two inner clocks.

## 3 Wiring

The layers are used as follows.

| Layer | Use |
|---|---|
| poly | bars joining the fingers of multi-finger devices |
| li | device and tap contacts only |
| m1 | device stripes, rails, gate straps, output columns, jogs above the bus |
| m2 | clock bus and shields, straps joining the stripes of one node inside a device row |

## 4 Ports

Every port is labelled and made a port in the top cell, with the schematic's names.

| Port | Layer | Place |
|---|---|---|
| CK0, CK90, CK180, CK270 | m2 | left end of the bus track |
| P0 to P3, PB0 to PB3 | m1 | output column of the last inverter, in the NMOS row |
| VDD | m1 | top rail |
| VSS | m1 | bottom rail |

## 5 Results

The checks were run with `signoff run signoff/serialiser.toml --only drc,lvs,pex --out build/signoff/ser-pulse_gen`.

| Check | Result |
|---|---|
| DRC, KLayout deck | 0 |
| DRC, Magic drc(full) | 0 |
| LVS | 80 devices and 14 ports match |
| pulse_gen.area_um2 | 1670.3 |
| pulse_gen.wiring_fF | 375.6 |

The row below comes from `signoff sim signoff/lane.toml pulse_width --corner C` on commit 0c29fe7 (extracted pulse_gen and the final extracted ser4 as loads, with the bench's 2 ps step limit), whose circuit is that of the CI run of commit 0dafecc. The schematic column comes from `signoff sim signoff/serialiser.toml pulse_width --corner typical --schematic` on the same commit. The row pulse_spread requires pulse_spread_ps of 40 ps at most. Earlier copies of this table printed pb_skew_ps as 6.48 and 5.28 ps at typical and slow, because ngspice's compose had folded a negative P/PB offset into the one before it. The deck now builds its vectors by index.

| Figure | Typical | Slow | Fast | Schematic typical |
|---|---|---|---|---|
| pulse_spread_ps | 0.058 | 0.073 | 0.046 | 0.001 |
| p0_width_ps | 493.44 | 489.92 | 491.45 | 498.32 |
| pb_skew_ps | 8.12 | 9.88 | 4.53 | 9.10 |
| pulse_edge_ps | 41.1 | 49.8 | 34.9 | 35.5 |

The wiring narrows every pulse by about 4 ps and slows the output edges by about 6 ps at typical, alike in all four paths.

With the third first-stage inputs, the cell was checked again with `signoff run signoff/serialiser.toml` on commit a7dcd03 (SIGNOFF PASS), which gave the figures below.

| Check | Result |
|---|---|
| DRC, KLayout deck | 0 |
| DRC, Magic drc(full) | 0 |
| LVS | 112 devices and 14 ports match |
| pulse_gen.area_um2 | 2203.6 |
| pulse_gen.wiring_fF | 480.4 |

The row's figures from the same run are listed below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| pulse_spread_ps | 0.069 | 0.084 | 0.055 |
| p0_width_ps | 483.20 | 474.56 | 484.31 |
| pb_skew_ps | 9.56 | 10.52 | 4.78 |
| pulse_edge_ps | 41.0 | 49.6 | 34.9 |

The series third device delays each P rise and PB fall by 6 to 9 ps while the falls of P stay where they were, so every pulse is 10 to 15 ps narrower, alike in all four paths. The slot at Q starts with the next P rise, which moves by the same amount in every path, so the slot widths do not change with it.

## 6 Rules met on the way

At L = 0.15 um the generator places the gate contacts of a multi-finger device on alternate ends. The script joins all fingers with a poly bar on the inner end, and the contacts left on the outer end, 0.23 by 0.29 um of m1, broke the m1 minimum area of 0.083 um2 (met1.6). They are lengthened outwards to 0.32 um.

A device with a single gate contact has its diffusion shifted off the generator cell's origin (0.18 um for the pfet, 0.155 um for the nfet). The script places every device by its diffusion edge.

Magic's `box values` reports internal units but reads its arguments in the current units, so a run with boxes set that way drew every box at twice its coordinates while the devices stayed in place (the area read 6662 um2 and DRC failed everywhere). The script sets `units internal` before it draws.
