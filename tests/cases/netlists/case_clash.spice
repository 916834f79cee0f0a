* ------------------------------------------------------------------------------
* case_clash.spice          a route named as its pin, in another case
* ------------------------------------------------------------------------------

.subckt route_pair IN OUT VDD VSS
xbuf IN in_b VDD VSS clkbuf
rw   in_b in  30
cw   in   VSS 30f
xload in OUT VDD VSS clkbuf
.ends route_pair
