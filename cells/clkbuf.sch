v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: 500 MHz phase buffer} 0 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 0 -360 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 0 -320 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MP1 W=8.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l2 lab=MID}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l4 lab=VDD}
T {rise and fall delays balanced} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MN1 W=2.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l6 lab=MID}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l8 lab=VSS}
T {light input load for the bench source} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MP2 W=30 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l9 lab=MID}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l12 lab=VDD}
T {P/N 2.5 for equal edges} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MN2 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l13 lab=MID}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l16 lab=VSS}
T {edge under 60 ps at ss into about 140 fF, drawn pulse_gen bus included} 660 -60 0 0 0.2 0.2 {}
