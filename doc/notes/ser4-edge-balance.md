# ser4 pulse width and Q/QB skew

## 1 Design

Each slot gates its bit onto xq through an NMOS stack (MNCQ on P, MNDQ on D) and a PMOS stack (MPCQ on PB, MPDQ on D), and the complement onto xb through the same pair of stacks on db. The output inverters turn xq and xb into Q and QB. Q rises through the NMOS stack and the output PMOS while QB falls through the PMOS stack and the output NMOS, so the two crossings meet only when those two paths have the same delay. The pulse devices are fixed by the 6 fF budgets on P and PB (MNCQ 1.0 um, MPCQ 2.0 um), which leaves the data devices and the output inverters to set the balance.

## 2 First cut

With equal NMOS and PMOS pulse devices (1.8 um) and a 2.5/5 um output inverter, an isolated one at Q was 566 ps wide against the 500 ps slot, and Q crossed QB 84 ps away from QB's own crossing at typical. The gate node was pulled down through two NMOS and up through two PMOS, and the PMOS pulse device cannot grow past the 6 fF budget on PB, so the node fell fast and rose slowly. The NMOS stack was made weaker (1.0 um pulse, 1.5 um data), the PMOS data device wider (5 um) and the output inverter 3/5 um. The slot was then 490 ps wide at typical with 6.5 ps of Q/QB skew, and Q rose in 78 ps against a 55 ps fall (20 to 80 %).

## 3 Memory of the previous frame

Between slots, the inner node of the stack that the data turns off was left floating: sp_q while D is high, sn_q while D is low, and likewise sp_b and sn_b. sp_q held VDD when the slot's bit had just changed from 0, but only about |Vtp| when the slot had sent a 1 in the previous frame, because it then followed xq down through MPCQ. That charge was shared with xq as soon as the slot opened. In segment 6 of segment_skew at slow, xq fell 22 ps later and xb rose 12 ps later after a changed bit than after a repeated one, which moved the Q/QB crossing from −2.1 ps to +8.4 ps. The PMOS node, with 7 um of junction against 2.5 um on the NMOS node, moved xq more than the NMOS node moved xb, so the two did not cancel. The Q/QB spread of up to 13 ps between the crossings of segment_skew comes from this, because the bench pattern changes every bit in some frames and repeats it in others.

## 4 Inner-node presets

MNX and MPX, formerly dummy loads on db, now drive the inner nodes of the Q stacks from D, and the added MNY and MPY drive those of the QB stacks from db. While D is high, MNX holds sp_q at VSS and MNDQ holds sn_q there, and while D is low, MPDQ holds sp_q at VDD and MPX holds sn_q there. Every inner node is therefore at a rail set by the slot's own bit when the slot opens, and each slot acts as a pair of inverters behind a transmission gate. Minimum-width devices (0.42 um) are enough, because the data settles at least 1 UI before its slot.

With the memory removed, the data devices and output inverters were re-sized for the crossing. The table below lists the changes. Every other device is unchanged.

| Device | Before (um) | After (um) | Reason |
|---|---|---|---|
| MNX0..3, MPX0..3 | 0.6, 1.2, gates on db | 0.42, 0.42, gates on D | preset sp_q and sn_q |
| MNY0..3, MPY0..3 | none | 0.42, 0.42, gates on db | preset sp_b and sn_b |
| MNDQ0..3, MNDB0..3 | 1.5 | 1.4 | slow the NMOS stack toward the PMOS stack |
| MPDQ0..3, MPDB0..3 | 5.0 | 7.0 | speed the PMOS stack, MPCQ being held by PB |
| MNQ, MNQB | 3.0 | 2.9 | Q fall |
| MPQ, MPQB | 5.0 | 6.0 | Q rise matched to Q fall |

A 6 um MPDQ balances the schematic best. It was set to 7 um because the drawn cell adds about 10 fF of wiring to each of xq and xb (layout-ser4.md), which slows the weaker PMOS pull-up more than the NMOS pull-down. On a copy of the segment_skew deck reduced to segment 6, with 10 fF added to each of xq and xb, the Q/QB crossing moved by −3.5 to −5 ps, depending on the corner.

## 5 Results

The table below gives the ser4_slots figures (`signoff sim signoff/lane.toml ser4_slots --corner C`) for the cell as now drawn in the schematic. The row ser4_slot_spread requires slot_spread_ps of 40 ps at most.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| slot_spread_ps | 0.0003 | 0.0006 | 0.0002 |
| slot0_width_ps | 501.2 | 497.0 | 504.6 |
| q_qb_skew_ps | 1.2 | 3.2 | 4.6 |
| q_rise_ps | 67.5 | 83.2 | 56.1 |
| q_fall_ps | 54.6 | 68.7 | 46.0 |

These figures were taken while the bench loaded Q and QB with 35 fF each. The bench now loads them with their predrivers and 32-unit legs, and the schematic then reads a slot spread of 0.0002, 0.0005 and 0.0001 ps and a Q/QB skew of 1.6, 2.9 and 4.3 ps (layout-ser4.md, section 6). Before the change, the same deck gave an isolated one of 490, 476 and 499 ps, 6.5, 12.4 and 12.1 ps of Q/QB skew and Q edges of 78/55, 89/65 and 68/49 ps (rise/fall at typical, slow and fast). The isolated one is now close to 500 ps wide at every corner, because the paths by which Q rises and falls now have nearly the same delay.

In segment_skew, with the predriver as Q and QB's real load, Q rises in 38 ps and falls in 34 ps at typical, and the Q/QB crossing reads 1.6, 3.0 and 4.4 ps at typical, slow and fast (ser4_q_qb_skew_ps), against 10.3, 8.1 and 13.1 ps before.

The pulse devices keep their widths, so P and PB see the same gate load. pulse_width reads 497.6 ps and 8.1 ps of P/PB skew at typical with this netlist, against 492.7 and 6.8 ps before, but its transient then had no maximum step and the reading moved with the order of the devices in the netlist. With its maximum step set to 2 ps, as the deck now has, it gave 492.6 and 6.6 ps. These P/PB skews were read before the deck built its offsets by index, when ngspice's compose folded a negative offset into the one before it, so they can understate the skew. They were not rerun on these netlists. On the final cells the skew reads 8.12 ps at typical (doc/notes/layout-pulse_gen.md).
