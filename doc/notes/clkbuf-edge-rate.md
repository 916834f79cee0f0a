# clkbuf: edge too slow in the first sizing

## 1 Failure

The first clkbuf (output inverter 5 um NMOS, 11 um PMOS) had a 20-80 % rise of 68 to 72 ps at the typical corner into its load, against a limit of 60 ps at every corner. Its fall delay was also 8 ps longer than its rise delay. Both were measured in a sizing deck with the kit models before the schematic was written.

## 2 Cause

The load is about 110 fF: 60 fF of route, 10 fF of div2 input budget and two NAND plus two NOR inputs of pulse_gen. The output stage was sized for half of that. The delay difference came from the first stage, whose pull-up was too weak for the output stage gate.

## 3 Fix

The output inverter was raised to 10 um NMOS and 25 um PMOS, and the first stage to 2.4 um and 7 um so that rise and fall delays agree. The schematic now gives 55 ps at the slow corner, which leaves only 5 ps of margin, so a heavier route than the 300 um estimate will need a larger output stage.
