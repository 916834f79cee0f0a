* ------------------------------------------------------------------------------
* far_end.spice               far-end pads, termination and compression
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Far end
* ------------------------------------------------------------------------------
* v0 = 0.5 V is the estimate of the outer level at the sampling instant after
* 8 dB. It must be replaced by the value measured on the untrained lane at
* typical, with the run that measured it named here.

.subckt far_end INP INN X Y c=0.2 v0=0.5
.param k = {c / (8.444 * v0 * v0)}

* pads and termination
Cpadp  INP  0    150f
Cpadn  INN  0    150f
Rterm  INP  INN  100

* compression
Bx     X    0    V = v(INP) - v(INN)
By     Y    0    V = v(X) - k * pow(max(v(X) + v0, 0), 3)

.ends far_end
