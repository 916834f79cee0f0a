# retime_window: the late edge and the centre decision

## 1 Failure

The retiming window is off centre at every corner, and its late edge is the nearer one. In `signoff sim signoff/lane.toml retime_window --corner typical,slow,fast -j 2` on commit 1e2a4b2, the error-free range of shifts reads as below.

| Corner | Early edge | Late edge | Window centre | Margin |
|---|---|---|---|---|
| typical | −879 ps | +482 ps | −199 ps | 482 ps |
| slow | −990 ps | +246 ps | −372 ps | 246 ps |
| fast | −759 ps | +616 ps | −72 ps | 616 ps |

The row retime_margin (200 ps) holds, but at slow only by 46 ps. Measured at the ser4 inputs of the nominal step, the changes also come late against the serialiser timing table (streams 0 and 1 may change only between 1.0 and 2.0 ns after P0, streams 2 and 3 between 0 and 1.0 ns). The latest change of streams 2 and 3 lies 144 ps before slot 2 opens at slow, 342 ps at typical and 439 ps at fast.

## 2 Cause

The 250 MHz path (clkbuf, div2, 1 mm line, ck250buf, mux2_latch clock to Y) is longer than the pulse path (clkbuf, pulse_gen, pulse route) and slows more at slow. At slow, streams 0 and 1 change 1.68 to 1.83 ns after P0 and streams 2 and 3 0.69 to 0.86 ns, against 1.5 and 0.5 ns in the table. Both pairs are late by about the same amount (their late-edge predictions differ by 13 to 22 ps at the three corners), so the select clocks' common delay sets the edge, not the setup of one ser4 slot. Streams 2 and 3 (select CK250B) are nearer the edge by those 13 to 22 ps.

The decision at the UI centre accepts an input that changes inside the slot that reads it, up to about the slot's centre, because ser4 passes its data input through for the whole slot. At the edges of section 1 the latest or earliest change lies 100 to 190 ps inside the slot that reads it, so the window read from bit errors is wider than the table's by about that much at each side.

## 3 Proposed fix

Advance the 250 MHz domain by about 200 ps against the pulses, for example through div2's output stage, which the new tree loads with about 270 fF instead of 600 fF, or by delaying the pulses. With the edges of section 1, a 200 ps advance gives margins of 679, 446 and 559 ps, and table margins of about 339, 344 and 239 ps at typical, slow and fast. This has not been run. Judging the table margin (retime_table_margin_ps, printed by the bench) instead of, or beside, the centre decision would hold the serialiser timing table itself.

## 4 Result with the clock tree as built

The clock tree took the insertion delay of its first cut back out: one inverting local stage fed from the crossed line, div2's last driver stage and two of its clock-input inverters removed (doc/clock_tree.md). The bench was then run again with the segment's own local clocks from spice/segment.spice and the other seven as segment_clocks with copies=7 (`signoff sim signoff/lane.toml retime_window --corner C -j 1` on the tree of commit 031ed92).

| Corner | Early edge | Late edge | Margin | Table margin | CPU |
|---|---|---|---|---|---|
| typical | −781 ps | +574 ps | 574 ps | 434 ps | 8.95 min |
| slow | −872 ps | +356 ps | 356 ps | 269 ps | 10.37 min |
| fast | −683 ps | +713 ps | 683 ps | 353 ps | 8.86 min |

The late edge is still the nearer one at typical and slow, and the slow margin rose from 246 to 356 ps. The three runs shared the machine with other simulations, so their CPU times are above the 5.4 to 6.3 minutes that the bench took alone on commit 1e2a4b2. No further advance of the 250 MHz domain was made, because the select path scales with the corner more than the pulse path does and an advance would move fast toward its early edge.
