# flow: reset and address nets built as slow chains

## 1 Failure

After clock tree synthesis rst_n missed recovery by 1.7 ns at the clk125 registers, and the APB read path from paddr to prdata missed setup by 0.9 ns, both at the slow corner.

## 2 Cause

The slow Liberty allows 1.5 ns transitions, and repair_design built the reset net (1,442 loads) and the address nets to that limit, as buffer chains with 0.7 to 0.9 ns edges and about 1 ns a stage. Hold repair for removal at the clk250 registers then put a 1.35 ns delay gate on the part of the reset tree that the clk125 registers share.

## 3 Fix

flow/lane_logic.sdc limits transitions to 0.75 ns and fanout to 16 on the whole design. With these limits and the checker change, the flow's own repair after clock tree synthesis ended at 0.010 ns setup and 0.065 ns hold slack over both corners.
