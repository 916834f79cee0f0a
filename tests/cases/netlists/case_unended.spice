* ------------------------------------------------------------------------------
* case_unended.spice        a subcircuit with no .ends
* ------------------------------------------------------------------------------

.subckt route_pair IN OUT VDD VSS
rw IN OUT 30
