# flow: checker count built from full-adder cells

## 1 Failure

The first run missed setup by 7.8 ns at the slow corner on the PRBS_ERRORS count in prbs7q_check, from the checker state through the symbol compare, the count of wrong symbols and the 32-bit saturating sum.

## 2 Cause

The platform's ADDER_MAP_FILE maps every adder onto the kit's fa and ha cells before ABC runs. The count and the sum therefore stayed ripple chains of about 1 ns a stage at ss_100C_1v60, which ABC could not restructure.

## 3 Fix

ADDER_MAP_FILE is left empty in flow/config.mk, so ABC maps the arithmetic itself. On the synthesized netlist (slow corner, ideal clocks, no wires) the worst slack of the count rose from -11.2 to -4.6 ns. The checker change in flow-checker-count.md covers the rest.
