# div2: 250 MHz latch and logic clock divider

## 1 Design

div2 divides the CK180 phase by two into CK250A, retimes it with CK0 into CK250B, and derives CLK250 and CLK125 for the logic. All state is held in four static transmission-gate master-slave flip-flops with an active-low asynchronous clear. Flip-flop fa toggles on CK180 and drives CK250A and CK250AB. Flip-flop fd is its twin, fed by the same next-state signal, and drives CLK250 through a long-channel delay chain. Flip-flop fc toggles on CK180 whenever fd is about to rise (D = fc XNOR fd), so CLK125 leaves it through a copy of the CLK250 chain and rises with every other CLK250 edge. Flip-flop fb samples fa on CK0 and drives CK250B and CK250BB through a copy of the fa driver.

Each clock input feeds two inverters. cp comes from the input inverter and cn straight from the pin, so the flip-flops switch two gate delays after the clock edge. The CK0 side carries one flip-flop and the CK180 side three, so dummy gates on the CK0 clock nets make up the difference.

Each 250 MHz line is driven by one inverter from a flip-flop tap, CK250A from the complement tap and CK250AB from the true tap. The lines run 1 mm across the segment row into one ck250buf pair in each of the eight segments, which is described in the clock tree document. Every line carries the same eight taps, so CK250B and CK250BB need no dummy load.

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

The testbench (div2_start) drives CK0 and CK180 through 100 ohm with 80 ps ramps and loads every output as in the lane. Each 250 MHz line has 1 mm of route (0.2 fF/um, 0.1 ohm/um) and, at its far end, the eight segments as one eight-fold chain of segment_clocks and the drawn mux2_latch cells with static data. Each logic clock has 200 um of route and 20 fF. Two copies of the cell start from opposite states on every master and slave node. The figures below were measured with `signoff sim signoff/lane.toml div2_start --corner typical|slow|fast` on commit d968fdc. Times are taken at 50 % of the supply at the farthest latch pins (the local nets), except where the div2 pin or the line is named.

| Figure | Requirement | Typical | Slow | Fast |
|---|---|---|---|---|
| div2_phase_match | 1 | 1 | 1 | 1 |
| ck250a_delay_ps (CK180 to the farthest CKC pin) | 200 to 800 | 534 | 665 | 434 |
| ck250a_pin_delay_ps (CK180 to the div2 pin) | none | 411 | 523 | 332 |
| ck250b_after_a_ps | 900 to 1100 | 1005 | 1005 | 1005 |
| clk250_to_capture_ns | 3.2 to 3.8 | 3.55 | 3.38 | 3.66 |
| clk125_skew_ps | -50 to 50 | -0.2 | -0.2 | -0.2 |
| ck250a_edge_ps (20-80 %, rising, far pin) | 100 at most | 65 | 76 | 58 |
| ck250a_fall_edge_ps | 100 at most | 62 | 74 | 53 |
| ck250b_edge_ps | 100 at most | 70 | 82 | 63 |
| ck250a_tap_edge_ps (far end of the line) | none | 149 | 167 | 139 |
| clk250_edge_ps | 100 at most | 57 | 69 | 49 |
| ck250a_high_ns | 2.0 nominal | 2.02 | 2.03 | 2.02 |
| clk125_high_ns | 4.0 nominal | 3.98 | 3.98 | 3.98 |
| ck250ab_skew_rise_ps, ck250ab_skew_fall_ps | none | 6.5, 1.5 | 10.9, -0.1 | 6.9, 0.7 |
| ck0_input_ff, ck180_input_ff | 10 at most | 6.8 | 6.7 | 7.0 |

Input capacitance is the charge drawn through the 100 ohm source resistor over one rising half period, divided by the supply. It rose from about 2.8 fF because cn now hangs on the pin. No mismatch run has been made on this cell.
