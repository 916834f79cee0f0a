# segment_clocks: instance multiplier on a subcircuit of subcircuits

## 1 Failure

Benches that stand in for seven or eight segments with one instance of segment_clocks m=7 stopped in ngspice with "Mismatch: 0 formal but 1 actual params" on the ck250buf and ck250load lines inside it.

## 2 Cause

ngspice passes m on to the subcircuit instances inside the multiplied one as a parameter, and the leaf cells declare none. m on a leaf cell (mux2_latch m=7) works, because its devices take it directly.

## 3 Fix

segment_clocks takes a parameter copies, which sets m on its two ck250buf and its ck250load and scales its wires (capacitance times copies, resistance over copies). A small RC deck gave the same delay for a leaf subcircuit with m=7 as for its resistance over seven and its capacitance times seven, which is what copies writes out.
