# flow: reset recovery and removal pulling against each other

## 1 Failure

After clock tree synthesis, recovery of rst_n at the clk250 registers (ser2) missed by up to 1.13 ns and removal by 0.30 ns, both at the slow corner. The margin changed from run to run with the placement.

## 2 Cause

rst_n was first given the APB budget, a release 0.4 to 3.2 ns after a CLK125 edge. At the slow corner the clk125 tree is about 2.0 ns deep and the clk250 tree about 0.8 ns. Removal at the clk125 registers then asked for at least 1.9 ns of reset tree, while recovery at the clk250 registers allowed at most 1.36 ns, and hold repair placed its delay on the part of the tree that both share.

## 3 Fix

rst_n also clears div2, which holds CLK250 and CLK125 low until the release, and the first CLK250 edge follows the release by 0.73 to 2.21 ns (CK180 to CK250A and CK250A to CLK250 in div2-design.md, plus up to one CK180 period). flow/lane_logic.sdc therefore times the release from 1.8 to 3.3 ns after the edge before it. This raises the earliest release from 0.4 to 1.8 ns, which is where the two checks meet, and the latest from 3.2 to 3.3 ns. Recovery and removal stay timed at every register.
