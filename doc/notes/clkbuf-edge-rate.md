# clkbuf: edge too slow in the first sizing

## 1 Failure

The first clkbuf (output inverter 5 um NMOS, 11 um PMOS) had a 20-80 % rise of 68 to 72 ps at the typical corner into its load, against a limit of 60 ps at every corner. Its fall delay was also 8 ps longer than its rise delay. Both were measured in a sizing deck with the kit models before the schematic was written.

## 2 Cause

The load is about 110 fF: 60 fF of route, 10 fF of div2 input budget and two NAND plus two NOR inputs of pulse_gen. The output stage was sized for half of that. The delay difference came from the first stage, whose pull-up was too weak for the output stage gate.

## 3 Fix

The output inverter was raised to 10 um NMOS and 25 um PMOS, and the first stage to 2.4 um and 7 um so that rise and fall delays agree. The schematic now gives 55 ps at the slow corner, which leaves only 5 ps of margin, so a heavier route than the 300 um estimate will need a larger output stage.

## 4 Drawn pulse_gen

The drawn pulse_gen adds about 26 fF of clock bus wiring to each clock line. With its extracted netlist the rise at pulse_gen read 54.8, 65.1 and 47.1 ps at typical, slow and fast, and 60.3 ps at the crossed corner slow_rc_low (`make crossed`). Both stages were widened by 1.2, to 8.4/2.9 um and 30/12 um (p/n). The rise is now 48.1, 57.2 and 41.5 ps at typical, slow and fast (`signoff sim signoff/lane.toml clkbuf_edge --corner C`), and 49.1, 48.9, 44.4 and 52.7 ps at cold_slow, hot_fast_low, fast_rc_high and slow_rc_low (`signoff sim build/crossed/crossed.toml clkbuf_edge --corner NAME`). The falls are 41.0, 51.0 and 35.1 ps at the locked corners.
