# div2: CLK250 to capture near its upper limit

## 1 Failure

With the two clock-input inverters and the last line driver removed, the CK250A edges moved earlier while CLK250 kept its delay chain (L = 0.40 µm). A scratch deck of the ck250_tree circuit read CLK250 to the capture edge at the farthest pin as 3.68 ns at typical and 3.78 ns at fast, 20 ps inside the 3.8 ns limit.

## 2 Cause

CLK250 leaves the fd flip-flop, which shares the clock inputs with fa, so both moved with the input stages. CK250A also lost its last inverter and now gains the tap-to-pin stage in each segment, and these two differ in delay.

## 3 Fix

The four long-channel inverters of the CLK250 chain and of its CLK125 copy went from L = 0.40 to 0.47 µm. On commit d968fdc div2_start reads clk250_to_capture_ns 3.553, 3.384 and 3.660 ns at typical, slow and fast, and clk125_skew_ps -0.2 ps at every corner.
