* ------------------------------------------------------------------------------
* far_end.spice               far-end pads, termination and compression
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Far end
* ------------------------------------------------------------------------------
* v0 is the mean of x at the sampling instant over the top symbols of the
* untrained lane (reset table, PRBS7Q) at the typical corner, 579.9 mV, fixed
* here. It was measured on the transistor lane at commit 0e9a129 by the run
* that `make untrained` now makes, whose samples are kept in
* tests/cases/untrained_x.txt.

.subckt far_end INP INN X Y c=0.2 v0=0.580
.param k = {c / (8.444 * v0 * v0)}

* pads and termination
Cpadp  INP  0    150f
Cpadn  INN  0    150f
Rterm  INP  INN  100

* compression
Bx     X    0    V = v(INP) - v(INN)
By     Y    0    V = v(X) - k * pow(max(v(X) + v0, 0), 3)

.ends far_end
