# flow: slow detailed routing, then global route overflow

## 1 Failure

With the platform's routing script, the first detailed routing pass left 8,543 violations, 3,945 of them met1 shorts, and each later pass took about 8 minutes on two threads. With a layer adjustment of 0.4 in its place, global routing stopped with GRT-0116 on an overflow of 3 on met2. A uniform adjustment of 0.3 then routed without overflow, but with the last RTL changes the detailed router was still left at 33 met3 spacing violations after nine passes and about 50 minutes.

## 2 Cause

The sky130hd script (FASTROUTE_TCL) lets the global router plan on 80 % of every layer, and a uniform adjustment of 0.3 still leaves it 70 % of met1. On sky130hd met1 also carries a rail every 2.72 µm and every cell's pin access, so the guides crowded met1 beyond what the detailed router could honour near the pins. The violations that remained gathered on a222oi_1 and mux4_2 cells.

## 3 Fix

flow/fastroute.tcl, given as FASTROUTE_TCL from the floorplan on, sets the adjustment to 0.6 on met1 and 0.3 on met2 to met5. It also sets the signal layers (met1 to met5), because the platform sets them only when FASTROUTE_TCL is empty. The core is sized at 40 % utilisation with a placement density of 0.50, and a222oi_1 is appended to the platform's DONT_USE_CELLS.

In the `signoff sim` run of the flow bench at commit f0570f6 (4 threads), the global route ended without overflow, the first detailed routing pass left 4,283 violations, and the router reached 0 after five passes. The two calls that followed the antenna repairs also ended at 0, after 14 passes in all.
