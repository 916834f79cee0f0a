# div2: 250 MHz latch and logic clock divider

## 1 Design

div2 divides the CK180 phase by two into CK250A, retimes it with CK0 into CK250B, and derives CLK250 and CLK125 for the logic. All state is held in four static transmission-gate master-slave flip-flops with an active-low asynchronous clear. Flip-flop fa toggles on CK180 and drives CK250A and CK250AB. Flip-flop fd is its twin, fed by the same next-state signal, and drives CLK250 through a long-channel delay chain. Flip-flop fc toggles on CK180 whenever fd is about to rise (D = fc XNOR fd), so CLK125 leaves it through a copy of the CLK250 chain and rises with every other CLK250 edge. Flip-flop fb samples fa on CK0 and drives CK250B and CK250BB through a copy of the fa driver.

Each clock input sees one small inverter. The CK0 side carries one flip-flop and the CK180 side three, so dummy gates on the CK0 clock nets make up the difference. CK250B and CK250BB carry dummy gates of about 96 fF to stand in for the 32 latch inputs that they drive less than CK250A.

## 2 Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| RST_N | in | clears all four flip-flops while low |
| CK0 | in | 500 MHz phase, times CK250B |
| CK180 | in | 500 MHz phase, times CK250A, CLK250 and CLK125 |
| CK250A, CK250AB | out | capture clock of all 32 mux2_latch cells and select of streams 0 and 1 |
| CK250B, CK250BB | out | select of streams 2 and 3 |
| CLK250 | out | logic clock |
| CLK125 | out | logic word clock |
| VDD, VSS | supply | 1.8 V |

## 3 Reset

While RST_N is low, CK250A, CK250B, CLK250 and CLK125 are low and the complements are high, whatever the clocks do. The first CK250A rising edge follows the first CK180 rising edge after RST_N rises, CK250B follows one CK0 edge later, and CLK125 rises with the first CLK250 edge. The release is asynchronous, so RST_N must not rise close to a CK180 rising edge. The testbench releases it 0.5 ns after a CK180 edge. Other release times have not been simulated.

## 4 Results

The testbench (div2_start) drives CK0 and CK180 through 100 ohm with 80 ps ramps and loads every output as in the lane: 1 mm of route (0.2 fF/um, 0.1 ohm/um) on each latch clock with 48 or 16 inputs of 3 fF, and 200 um of route with 20 fF on each logic clock. Two copies of the cell start from opposite states on every master and slave node. The figures below were measured on the schematic with `signoff sim signoff/lane.toml div2_start --corner typical|slow|fast`. Times are taken at 50 % of the supply at the cell pins.

| Figure | Requirement | Typical | Slow | Fast |
|---|---|---|---|---|
| div2_phase_match | 1 | 1 | 1 | 1 |
| ck250a_delay_ps (CK180 to CK250A) | 200 to 800 | 482 | 611 | 394 |
| ck250b_after_a_ps | 900 to 1100 | 1004 | 1002 | 1004 |
| clk250_to_capture_ns | 3.2 to 3.8 | 3.55 | 3.40 | 3.66 |
| clk125_skew_ps | -50 to 50 | -0.2 | -0.2 | -0.2 |
| ck250a_edge_ps (20-80 %, rising) | 100 at most | 60 | 71 | 51 |
| ck250a_fall_edge_ps | 100 at most | 52 | 67 | 43 |
| ck250b_edge_ps | 100 at most | 56 | 66 | 48 |
| clk250_edge_ps | 100 at most | 57 | 68 | 48 |
| ck250a_high_ns | 2.0 nominal | 2.02 | 2.03 | 2.01 |
| clk125_high_ns | 4.0 nominal | 3.98 | 3.98 | 3.98 |
| ck250ab_skew_ps (worse edge) | none | -12 | -15 | -11 |
| ck0_input_ff, ck180_input_ff | 10 at most | 2.8 | 2.7 | 2.8 |

Input capacitance is the charge drawn through the 100 ohm source resistor over one rising half period, divided by the supply. No mismatch run has been made on this cell.
