# predrv rise and fall balance

## 1 Problem

The first chain had the same p/n width ratio of 2.5 in all three stages. With the leg inverter behind it, whose pfet is four times the nfet so that the pull-up and pull-down resistances match, the leg output rose 16 ps earlier than it fell (162 ps against 178 ps from the predriver input at the typical corner). The TXP leg switches on one edge while the TXN leg switches on the other, so the first segment_skew run at typical gave 44.9 ps of TXP against TXN skew.

## 2 Fix

The pad-falling path runs through the pfets of stages 1 and 3 and the nfet of stage 2, so those devices were widened. The stage 2 pfet was then set so that the residue is split between the corners. The widths (p/n, um) were then 5.5/1.9, 14.5/6 and 41/14.5. In leg_drive the rising edge now leads or trails the falling one by at most 2 ps at typical, slow and fast. The input charge stays at 9 fF, inside the 15 fF that ser4 can drive.

## 3 Against ser4's edges

In a segment the chain is driven by ser4 rather than by a ramp, and its delay follows the input edge. With the re-sized ser4 (ser4-edge-balance.md), Q rises in 38 ps and falls in 34 ps at typical, and the chain with its leg took 1.5 to 4 ps longer after a rising input than after a falling one, the most at fast. The stage 2 pfet (M3) was widened from 14.5 to 14.8 um, which moves the rising leg output about 1 ps earlier at every corner and leaves segment_skew's remainder split between the corners (segment-txp-txn-skew.md). The widths (p/n, um) are now 5.5/1.9, 14.8/6 and 41/14.5, and the input charge is unchanged (9.07 fF). In leg_drive, with the 80 ps ramp, the 32-unit leg output now rises 2.4 ps sooner than it falls at typical and 0.3 ps sooner at slow, and 0.1 ps later at fast.

## Trim on the drawn ser4

The drawn ser4 adds about 10 fF of wiring to each of xq and xb, which slows Q's rising edge more than its falling one at slow. With the extracted cell and M3 at 14.8 um, segment_skew read 11.2 ps between TXP and TXN at slow, the rising leg output late at every weight. Three trims were run at slow: M6 at 16.5 um gave 5.2 ps, M3 at 16.2 um gave 5.5 ps and M3 at 17.6 um gave 0.9 ps. M3 was set to 15.6 um, which splits the remainder between slow and fast (segment-txp-txn-skew.md, section 5). The widths (p/n, um) are now 5.5/1.9, 15.6/6 and 41/14.5.
