# mux2_latch B latch keeper

## 1 Failure

The first B latch drove its storage node from the keeper inverter directly, with the clocked gate placed ahead of that inverter. While the latch was transparent the keeper inverter still drove the storage node from a floating input, against the input transmission gate.

## 2 Fix

The keeper is an inverter followed by a transmission gate onto the storage node, on only while CKS is low, as in both flip-flops. It was corrected in the netlist before the first simulation.
