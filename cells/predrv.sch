v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {predrv.sch         tapered three-stage leg predriver} 0 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 100 -420 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 0 -380 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -350 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 W=5.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {p/n 2.9, input threshold near mid-rail} 260 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l4 lab=STAGE1}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 W=1.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l6 lab=STAGE1}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l8 lab=VSS}
T {input stage, 9 fF on the ser4 output} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=15.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for the pad-rising path, trimmed to ser4 edges} 560 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l9 lab=STAGE1}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l12 lab=STAGE2}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M4 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l13 lab=STAGE1}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l14 lab=STAGE2}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l16 lab=VSS}
T {fan-out of 2.7, p/n set for equal pad rise and fall} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M5 W=41 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the leg nfet gates on the pad-falling edge} 860 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l17 lab=STAGE2}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l20 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M6 W=14.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l21 lab=STAGE2}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l22 lab=OUT}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l24 lab=VSS}
T {fan-out of 2.7 into the 33-slice leg gate} 860 -60 0 0 0.2 0.2 {}
