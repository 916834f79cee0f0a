v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {decap.sch          damped MOS decoupling slice across the rail} 0 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=VSS}
T {fast half} 160 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 200 -250 0 0 {name=R1 W=0.5 L=1 model=res_generic_po spiceprefix=X mult=256}
C {devices/lab_pin.sym} 200 -280 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 -220 0 1 {name=l2 lab=GATE_FAST}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 W=5 L=2 nf=1 mult=256 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l3 lab=GATE_FAST}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l6 lab=VSS}
T {The fast half supplies the leg current pulse of every unit interval, so
it sits behind 0.42 ohm a slice. Its gates are 2 um long because the
channel is then its largest series resistance (about 0.5 ohm a slice),
and the kit's quasi-static model does not show it.} 40 -20 0 0 0.2 0.2 {}
T {damped half} 560 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 600 -250 0 0 {name=R2 W=0.5 L=6 model=res_generic_po spiceprefix=X mult=32}
C {devices/lab_pin.sym} 600 -280 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l8 lab=GATE_DAMPED}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M2 W=5 L=4 nf=1 mult=384 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l9 lab=GATE_DAMPED}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l12 lab=VSS}
T {The damped half takes the package resonance. 384 gates, three times the
fast half's capacitance, bring the rail's peak impedance from 5.6 to about
2.5 ohm, because a pattern repeating near the resonance swings the IP current
by 19 mA at fast. Thirty-two 0.5 x 6 um strips give 20 ohm a slice, 1.7 ohm for
twelve, the damping that gives the lowest peak against that capacitance.} 440 -20 0 0 0.2 0.2 {}
