# ser4 layout

## 1 Floorplan

The 4:1 serialiser is drawn by layout/ser4.tcl in Magic, in batch, from the kit's nfet_01v8 and pfet_01v8 generator cells. `make layout` writes build/layout/ser4.gds and ser4.mag, and the extracted netlist (capacitance only) replaces the schematic in every bench that holds the cell. The cell is 30.0 um wide and 30.0 um high, straps included.

Every device is turned so that its gate runs across the cell, with source and drain as m1 strips above and below it. A series stack is then one column of devices whose strips face each other, joined by short m1 plates. From the left, a slot holds the data inverter (MPI over MNI), the stack-node devices of the xq side (MPX, MNX), the D gate line, the xq stack (MPDQ, MPCQ, MNCQ, MNDQ), the xb stack (MPDB, MPCB, MNCB, MNDB), the db gate line and the stack-node devices of the xb side (MNY, MPY). The PMOS rows lie next to the slot's VDD rail and the NMOS rows next to its VSS rail, and the stack outputs are joined in m1 between the two. MPX reaches down to sn_q and MNX up to sp_q, each in its own m1 column and then across in m2, and MPY and MNY do the same on the xb side as the mirror image about the slot's centre.

The cell is stacked from the top as S0, S1 flipped, the Q and QB inverters, S2, and S3 flipped. S0 and S1 share a VSS rail, S1 and the Q inverter a VDD rail and an n-well, and the lower half is the mirror image of the upper half about the inverters' VSS rail. Every rail is an m1 bar over a tap strip across the whole width. The VDD rails are joined by an m2 strap on the left and the VSS rails by an m2 strap on the right.

## 2 Symmetry

The four slots are drawn by one Tcl procedure, so they are alike device for device and wire for wire. S1 and S3 are mirror images of S0 and S2, which leaves every wire length and every coupling unchanged. No wire of one slot passes over another slot.

xq and xb are vertical m4 spines over the Q and B columns, each laid out as an H-tree along its spine. S0 and S1 meet on m3 at their shared VSS rail, S2 and S3 likewise, and the spine carries both junctions to the centre rail, where it drops to the inverter gate. The wire length from every slot to its output inverter is therefore the same. The spine also runs on over S0 and S3 to the cell's edge, so that every slot has the same spine over it, at the cost of about 12 um of m4 on each net.

The xb tree is the xq tree moved right by the Q-to-B column pitch, and the QB inverter is the Q inverter moved by the same pitch and mirrored about the centre rail. The two spines are 8 um apart, which keeps the coupling between xq and xb to 0.50 fF.

The table below gives the wiring capacitance on each net, summed over all its couplings in the extracted netlist of the first drawn cell, with MPDQ and MPDB at 6.0 um. It was not summed again after they were widened to 7.0 um.

| Nets | Capacitance (fF) |
|---|---|
| D0, D1, D2, D3 | 4.265, 4.270, 4.269, 4.265 |
| P0 to P3 | 1.510 each |
| PB0 to PB3 | 1.602 to 1.604 |
| db0, db1, db2, db3 | 6.399, 6.379, 6.390, 6.399 |
| sp_q, per slot | 3.272 to 3.281 |
| sp_b, per slot | 3.198 to 3.217 |
| sn_q, per slot | 1.977 to 1.978 |
| sn_b, per slot | 1.893 to 1.896 |
| xq, xb | 10.184, 10.201 |
| Q, QB | 2.217, 2.207 |

S0 and S3, at the cell's edges, differ from S1 and S2, next to the inverters, by at most 0.02 fF (on db and sp_b).

## 3 Device sizes

The device table at the top of the script holds every width and finger count, and the rest of the layout is computed from it. The sizes drawn are those of build/xschem/ser4.spice, listed below. Slot devices are the same in all four slots.

| Device | Type | W (um) | Fingers | Device | Type | W (um) | Fingers |
|---|---|---|---|---|---|---|---|
| MNI | nfet | 0.60 | 1 | MPI | pfet | 1.20 | 1 |
| MNX | nfet | 0.42 | 1 | MPX | pfet | 0.42 | 1 |
| MNY | nfet | 0.42 | 1 | MPY | pfet | 0.42 | 1 |
| MNCQ | nfet | 1.00 | 1 | MPCQ | pfet | 2.00 | 1 |
| MNDQ | nfet | 1.20 | 1 | MPDQ | pfet | 7.00 | 1 |
| MNCB | nfet | 1.00 | 1 | MPCB | pfet | 2.00 | 1 |
| MNDB | nfet | 1.20 | 1 | MPDB | pfet | 7.00 | 1 |
| MNQ | nfet | 2.90 | 1 | MPQ | pfet | 6.00 | 1 |
| MNQB | nfet | 2.90 | 1 | MPQB | pfet | 6.00 | 1 |

The keepers on xq and xb are listed in a table of their own, because they are drawn upright (gate along y) in the free space of the inverter rows, left of the gate line of the Q or QB inverter. Each is a generator cell with its own gate contact on the side that faces the other row.

| Device | Type | W (um) | L (um) | Gate |
|---|---|---|---|---|
| MNKQ, MNKB | nfet | 0.42 | 0.15 | xb, xq |
| MPKQ, MPKB | pfet | 0.42 | 0.15 | xb, xq |
| MNLQ, MNLB | nfet | 0.42 | 1.00 | VDD |
| MPLQ, MPLB | pfet | 0.42 | 1.00 | VSS |

The two switches of a keeper share one poly. The long NMOS lies to their right and the long PMOS to their left, so that no two gate heads of different nets face each other across the gap between the rows, where they would be 0.12 um apart against the 0.21 um poly spacing. The switch outputs reach the inverter's gate line in m2, and the switch gate is fed in m3 from the other output's m4 spine. The feed of the xb keeper runs on past the xq spine by 8 um, the amount by which it is shorter than the feed of the xq keeper, so that xq and xb carry the same m3. The keepers fit in the cell's existing outline.

Every turned gate is 0.15 um long. Each finger is a generator cell without gate contacts, and the script draws the gate poly out to a contact at each end with the generator's own contact geometry. The top-cell poly starts 0.05 um beyond each diffusion edge, inside the generator's 0.13 um end cap, so that no gate forms outside the generator cells. A device of several fingers is drawn as that many generator cells of W/fingers side by side along the gate, 0.34 um apart, with the gate poly and both m1 strips carried across the gaps. A trial with fingers on MPDQ, MPQ and MNQB passed DRC and LVS, the fingers being merged as parallel devices.

## 4 Wiring

The layers are used as follows.

| Layer | Use |
|---|---|
| li | device and tap contacts only |
| m1 | device strips, stack plates, gate lines (D, db, P, PB), stack-node columns, rails |
| m2 | db from the data inverter to the complement gates, stack-node crossings to sn and sp, via landings, supply straps |
| m3 | H-tree junctions of S0 with S1 and S2 with S3, inverter drops |
| m4 | xq and xb spines |

Internal nets carry the schematic's names (xq, xb, db0, sn_q0, sp_b0 and so on), labelled in the top cell.

## 5 Ports

Every port is labelled and made a port in the top cell, with the schematic's names and order.

| Port | Layer | Place |
|---|---|---|
| D0 to D3 | m1 | gate line between the data inverter and the xq stack |
| P0 to P3 | m1 | gate line between MNCQ and MNCB |
| PB0 to PB3 | m1 | gate line between MPCQ and MPCB |
| Q, QB | m1 | output plate between the inverter's NMOS and PMOS |
| VDD | m1 | top rail |
| VSS | m1 | centre rail |

## 6 Results

The checks were run with `signoff run signoff/serialiser.toml --only drc,lvs,pex --out build/signoff/ser-ser4`, and the row with `signoff sim signoff/serialiser.toml ser4_slots --corner typical|slow|fast`. The schematic columns come from the same command with `--schematic`.

| Check | Result |
|---|---|
| DRC, KLayout deck | 0 |
| DRC, Magic drc(full) | 0 |
| LVS | 60 devices and 16 ports match |
| ser4.area_um2 | 899.25 |
| ser4.wiring_fF | 161.5 |

The table below compares the extracted cell with the schematic. The row ser4_slot_spread requires slot_spread_ps of 40 ps at most.

| Figure | Typical | Slow | Fast | Schematic typical | Schematic slow | Schematic fast |
|---|---|---|---|---|---|---|
| slot_spread_ps | 0.026 | 0.085 | 0.019 | 0.0002 | 0.0005 | 0.0001 |
| slot0_width_ps | 500.8 | 493.6 | 505.7 | 501.5 | 497.4 | 504.3 |
| q_qb_skew_ps | 0.82 | 6.22 | 5.75 | 1.59 | 2.85 | 4.32 |
| q_rise_ps | 45.3 | 58.9 | 36.8 | 37.2 | 47.6 | 30.7 |
| q_fall_ps | 41.3 | 51.2 | 34.7 | 33.0 | 40.9 | 27.9 |

The bench loads Q and QB with their next stage as in segment 6: 20 um of route, a predriver each, and the 32-unit leg into its share of the 50 ohm DAC. The slot spread stays below 0.1 ps. The wiring slows the Q edges by 4 to 11 ps and changes the Q/QB skew by −0.8 to +3.4 ps. xq and xb carry the same wiring within 0.02 fF. The figures are for the cell with MPDQ and MPDB at 7.0 um, after the Q/QB evening of the schematic (segment-txp-txn-skew.md).

With the keepers and MNDQ and MNDB at 1.2 um, the cell was checked again with `signoff run signoff/serialiser.toml` on commit a7dcd03 (SIGNOFF PASS), which gave the figures below.

| Check | Result |
|---|---|
| DRC, KLayout deck | 0 |
| DRC, Magic drc(full) | 0 |
| LVS | 68 devices and 16 ports match |
| ser4.area_um2 | 899.25 |
| ser4.wiring_fF | 169.4 |

The row's figures from the same run are listed below, beside those of `signoff sim signoff/serialiser.toml ser4_slots --schematic` on the same commit.

| Figure | Typical | Slow | Fast | Schematic typical | Schematic slow | Schematic fast |
|---|---|---|---|---|---|---|
| slot_spread_ps | 0.083 | 0.206 | 0.050 | 0.0002 | 0.0008 | 0.0002 |
| slot0_width_ps | 502.5 | 489.9 | 509.4 | 501.9 | 495.6 | 505.7 |
| q_qb_skew_ps | 2.99 | 8.48 | 9.53 | 1.95 | 4.55 | 5.73 |
| q_rise_ps | 50.4 | 65.8 | 40.7 | 38.8 | 49.8 | 32.0 |
| q_fall_ps | 45.0 | 55.8 | 37.7 | 33.7 | 41.8 | 28.3 |

Against the cell before the keepers, Q's edges are 3 to 7 ps slower and the Q/QB skew has grown by 2 to 4 ps at slow and fast, where Q rises late at slow and early at fast.

## 7 Rules met on the way

A gate contact as the kit generator draws it has an m1 pad of 0.23 by 0.29 um, under the m1 minimum area of 0.083 um2 (met1.6) wherever the pad is left open. The script widens both pads of every device outwards to 0.36 um.

Tap diffusion drawn to within 0.05 um of the n-well's end broke the n-well enclosure of the tap (diff/tap.10, 0.18 um). The tap strips now stop 0.25 um short of the rail ends.

`load ser4` reads build/layout/ser4.mag back if it exists, so the script deletes the last run's ser4.mag and ser4.gds before drawing. The generator cells in build/layout are named from their parameters and are shared with pulse_gen, so they are left in place.

A first floorplan placed the four slots in a row with the two H-trees in a channel below them. On the earlier schematic (dummy inverters on db, 5 um data PMOS) it met the row with 0.11 ps of spread at typical, but its 80 um of tree per net put 6.4 fF on xq to VSS and 5.8 fF between xq and xb, and the Q/QB skew rose from 6.5 ps on the schematic to 42 ps. The stacked floorplan cut the tree to a 30 um spine and the coupling between xq and xb to about 0.5 fF.
