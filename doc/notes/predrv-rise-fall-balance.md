# predrv rise and fall balance

## 1 Problem

The first chain had the same p/n width ratio of 2.5 in all three stages. With the leg inverter behind it, whose pfet is four times the nfet so that the pull-up and pull-down resistances match, the leg output rose 16 ps earlier than it fell (162 ps against 178 ps from the predriver input at the typical corner). The TXP leg switches on one edge while the TXN leg switches on the other, so the first segment_skew run at typical gave 44.9 ps of TXP against TXN skew.

## 2 Fix

The pad-falling path runs through the pfets of stages 1 and 3 and the nfet of stage 2, so those devices were widened and the stage 2 pfet was trimmed. The widths (p/n, um) are now 5.5/1.9, 13.5/6 and 41/14.5. In leg_drive the two edges now differ by about 1.5 ps, and segment_skew at typical gives 4.5 ps of TXP against TXN skew. The input charge stays at 9 fF, inside the 15 fF that ser4 can drive.
