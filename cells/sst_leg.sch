v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param weight=32}
E {}
T {------------------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {sst_leg.sch        SST DAC leg of weight units} 0 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 100 -420 0 0 {name=p2 lab=PAD}
C {devices/iopin.sym} 0 -380 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -350 0 0 {name=p4 lab=VSS}
T {The weight default sits in the schematic's SPICE property, because xschem writes no parameter on a top-level .subckt line.} 200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 W=3.4 L=0.15 nf=1 mult=weight model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l4 lab=DRV}
T {one slice a unit, pull-up matched to M2} 260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 W=0.9 L=0.15 nf=1 mult=weight model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l6 lab=DRV}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l8 lab=VSS}
T {one slice a unit, 19 % of the unit resistance} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -150 0 0 {name=R1 W=1.41 L=21.28 model=res_high_po spiceprefix=X mult=weight}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l9 lab=DRV}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l10 lab=PAD}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l11 lab=VSS}
T {one 5.2 kohm slice a unit, 81 % of the leg} 460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M3 W=3.4 L=0.15 nf=1 mult='33-weight' model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l12 lab=IN}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l15 lab=VDD}
T {dummy pull-up slices, off and tied to VDD} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M4 W=0.9 L=0.15 nf=1 mult='33-weight' model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l16 lab=IN}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l19 lab=VSS}
T {Dummy slices fill every leg to 33 gate slices, so each predriver sees the same load. The 32-unit leg keeps one because ngspice rejects a zero multiplier.} 760 -60 0 0 0.2 0.2 {}
