# flow: SEG late through delay cells on the ports

## 1 Failure

After clock tree synthesis every SEG bit missed its window by up to 0.21 ns at the slow corner. Each bit left its flip-flop through a sky130_fd_sc_hd__clkdlybuf4s15_1 of 0.81 ns in front of the port.

## 2 Cause

buffer_ports, which the stock flow calls before global placement, chose the delay buffer for every input and output because no cell was named. The platform sets MATCH_CELL_FOOTPRINT, so timing repair could only swap it for the other size of the same delay cell and never for a plain buffer.

## 3 Fix

BUFFER_PORTS_ARGS in flow/config.mk names sky130_fd_sc_hd__buf_4. With it SEG met its window by 0.46 ns at the slow corner after clock tree synthesis.
