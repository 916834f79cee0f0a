# flow: slow detailed routing, then global route overflow

## 1 Failure

With the platform's routing script, the first detailed routing pass left 8,543 violations, 3,945 of them met1 shorts, and each later pass took about 8 minutes on two threads. With a layer adjustment of 0.4 in its place, global routing stopped with GRT-0116 on an overflow of 3 on met2.

## 2 Cause

The sky130hd script (FASTROUTE_TCL) lets the global router plan on 80 % of every layer, so its guides crowded met1 and met2 beyond what the detailed router could honour near the pins. At 60 % the same placement no longer fitted on met2.

## 3 Fix

flow/config.mk empties FASTROUTE_TCL and sets ROUTING_LAYER_ADJUSTMENT to 0.3. The global route then ends without overflow (met1 60 %, met2 63 % used), the first detailed routing pass leaves 6,458 violations, and the router reaches 0 after six passes. The script also set the clock routing layers (met3 to met5), which the clocks now share with the signals. With the last RTL changes the router was still left at 33 met3 spacing violations after nine passes and about 50 minutes, so this remains open.
