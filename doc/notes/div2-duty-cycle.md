# div2: CK250A high time longer than its low time

## 1 Failure

The first sizing gave CK250A a high time of 2.08 ns in its 4 ns period at typical, so every falling edge of the select clock came about 75 ps late.

## 2 Cause

The slave node of each flip-flop rose about 50 ps more slowly after the clock edge than it fell. It is charged from the master NAND output through the slave transmission gate, and the 1 um NAND pull-up with the 0.8 um gate p-device was too weak for the taps on that node. Aligning the internal clock phases with a cross-coupled pair removed only a few picoseconds of it.

## 3 Fix

The master NAND was widened to 2.0 um p and 1.5 um n, and both transmission gates to 0.7 um n and 1.4 um p. The CK250A high time is now 2.01 ns at typical.
