v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {ck250buf.sch       local 250 MHz latch clock buffer} 0 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 0 -380 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MP1 W=3.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -150 0 0 {name=lMP1g lab=IN}
C {devices/lab_pin.sym} 220 -120 0 1 {name=lMP1d lab=MID}
C {devices/lab_pin.sym} 220 -180 0 1 {name=lMP1s lab=VDD}
C {devices/lab_pin.sym} 220 -150 0 1 {name=lMP1b lab=VDD}
T {P/N 2.3, light on the 1 mm line: eight taps of about 9 fF} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -50 0 0 {name=lMN1g lab=IN}
C {devices/lab_pin.sym} 220 -80 0 1 {name=lMN1d lab=MID}
C {devices/lab_pin.sym} 220 -20 0 1 {name=lMN1s lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 1 {name=lMN1b lab=VSS}
T {fanout about 5 into MP2 and MN2} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MP2 W=18 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -150 0 0 {name=lMP2g lab=MID}
C {devices/lab_pin.sym} 620 -120 0 1 {name=lMP2d lab=OUT}
C {devices/lab_pin.sym} 620 -180 0 1 {name=lMP2s lab=VDD}
C {devices/lab_pin.sym} 620 -150 0 1 {name=lMP2b lab=VDD}
T {P/N 2.3 for equal edges} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MN2 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -50 0 0 {name=lMN2g lab=MID}
C {devices/lab_pin.sym} 620 -80 0 1 {name=lMN2d lab=OUT}
C {devices/lab_pin.sym} 620 -20 0 1 {name=lMN2s lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 1 {name=lMN2b lab=VSS}
T {edge near 60 ps at ss into about 90 fF: six pins and the local route} 660 -60 0 0 0.2 0.2 {}
