# div2: CK250A rising edge too slow

## 1 Failure

A final inverter of 14 um n and 32 um p gave CK250A a 108 ps rising edge (20 to 80 %) at typical into 48 latch inputs and 1 mm of route, against 100 ps at most at every corner.

## 2 Cause

The load at the pin is about 350 fF, and the stage-2 inverter (3 um n) gave the final stage a slow input edge as well.

## 3 Fix

The final stage is now 24 um n and 66 um p in eight fingers, with a p to n ratio of 2.75 because the rising edge was the slower one, and stage 2 is 6 um n and 14 um p. The rising edge is 60 ps at typical and 71 ps at slow.

## 4 Superseded

The 250 MHz tree removed this final stage. The lines are now driven by stage 2 at 16 µm n and 38 µm p, and each segment's ck250buf drives the latch pins (clock tree document, section 2).
