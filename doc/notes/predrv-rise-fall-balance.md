# predrv rise and fall balance

## 1 Problem

The first chain had the same p/n width ratio of 2.5 in all three stages. With the leg inverter behind it, whose pfet is four times the nfet so that the pull-up and pull-down resistances match, the leg output rose 16 ps earlier than it fell (162 ps against 178 ps from the predriver input at the typical corner). The TXP leg switches on one edge while the TXN leg switches on the other, so the first segment_skew run at typical gave 44.9 ps of TXP against TXN skew.

## 2 Fix

The pad-falling path runs through the pfets of stages 1 and 3 and the nfet of stage 2, so those devices were widened. The stage 2 pfet was then set so that the residue is split between the corners. The widths (p/n, um) are now 5.5/1.9, 14.5/6 and 41/14.5. In leg_drive the rising edge now leads or trails the falling one by at most 2 ps at typical, slow and fast. The input charge stays at 9 fF, inside the 15 fF that ser4 can drive.
