# flow: SEG window lost to set flip-flops

## 1 Failure

After clock tree synthesis the SEG bits that reset to 1 met their window at the slow corner with no margin left (0.000 ns on seg[33]).

## 2 Cause

SEG resets to the mid code, so 48 of its 64 flip-flops were mapped to the kit's set flip-flop (dfstp), whose clock to Q delay at ss_100C_1v60 is 1.26 to 1.36 ns against about 0.7 ns for the clear flip-flop (dfrtp). With 1.0 ns of CLK250 tree, 0.34 ns of port buffer and 1.3 ns of output delay, the 2.7 ns window had nothing to spare.

## 3 Fix

ser2.sv registers SEG as its difference from the mid code (seg_from_mid), which clears to 0, and SEG is that register XOR the mid code. Every SEG flip-flop is now a clear flip-flop and the bits of the mid code pass one inverter. An Icarus run of the old and the new ser2 side by side over 200,000 steps with random words and resets found no difference, and the logic tests pass.
