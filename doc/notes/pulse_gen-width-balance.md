# pulse_gen: slot pulses too wide in the first sizing

## 1 Failure

The first sizing of pulse_gen gave P pulses of 554 ps at the typical corner instead of 500 ps, so adjacent slots overlapped by about 54 ps. PB fell 32 ps after P rose. This was measured in a sizing deck with the kit models, four clkbufs and the lumped line loads, before the schematic was written.

## 2 Cause

P rises through the NAND pull-down and falls through the NAND pull-up, so any difference between the two delays lands directly in the pulse width. The NAND pull-up (1.5 um per device) was much weaker than its series pull-down, and the NOR series pull-up was likewise slower than its pull-down. The same difference between rising and falling delay also appears as P/PB offset, because PB is made by the NOR.

## 3 Fix

The NAND and NOR were resized so that all four gate delays (NAND rise and fall, NOR rise and fall) agree within a few picoseconds, and the three-inverter chain was given P/N ratios that make its two polarities equal. With the schematic in pulse_width the widths are 495 to 498 ps and the P/PB offset is below 10 ps at all three corners. The width still shifts by a few picoseconds between corners, since PMOS and NMOS strength do not track.
