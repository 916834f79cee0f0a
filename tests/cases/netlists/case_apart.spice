* ------------------------------------------------------------------------------
* case_apart.spice          a route named apart from its pin
* ------------------------------------------------------------------------------

.subckt route_pair IN OUT VDD VSS
xbuf  IN in_b VDD VSS clkbuf
rw    in_b in_route 30
cw    in_route VSS 30f
XMN1  OUT in_route VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' m=1
.ends route_pair
