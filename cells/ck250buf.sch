v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {ck250buf.sch       local 250 MHz latch clock pair} 0 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=CKB}
C {devices/opin.sym} 0 -340 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} 0 -300 0 0 {name=p4 lab=OUTB}
C {devices/iopin.sym} 0 -260 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -220 0 0 {name=p6 lab=VSS}
T {Each output is driven from the other line, so OUT follows CK through one
inverting stage and the segment adds a single gate delay to the 1 mm line.} 200 -420 0 0 0.2 0.2 {}
T {drivers} 160 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MPA W=24 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -50 0 0 {name=lMPAg lab=CKB}
C {devices/lab_pin.sym} 220 -20 0 1 {name=lMPAd lab=OUT}
C {devices/lab_pin.sym} 220 -80 0 1 {name=lMPAs lab=VDD}
C {devices/lab_pin.sym} 220 -50 0 1 {name=lMPAb lab=VDD}
T {P/N 3, rise and fall equal at the far pin} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 90 0 0 {name=MNA W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 90 0 0 {name=lMNAg lab=CKB}
C {devices/lab_pin.sym} 220 60 0 1 {name=lMNAd lab=OUT}
C {devices/lab_pin.sym} 220 120 0 1 {name=lMNAs lab=VSS}
C {devices/lab_pin.sym} 220 90 0 1 {name=lMNAb lab=VSS}
T {20-80 % edge under 100 ps at slow into about 110 fF} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 230 0 0 {name=MPB W=24 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 230 0 0 {name=lMPBg lab=CK}
C {devices/lab_pin.sym} 220 260 0 1 {name=lMPBd lab=OUTB}
C {devices/lab_pin.sym} 220 200 0 1 {name=lMPBs lab=VDD}
C {devices/lab_pin.sym} 220 230 0 1 {name=lMPBb lab=VDD}
T {copy of the OUT driver} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 370 0 0 {name=MNB W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 370 0 0 {name=lMNBg lab=CK}
C {devices/lab_pin.sym} 220 340 0 1 {name=lMNBd lab=OUTB}
C {devices/lab_pin.sym} 220 400 0 1 {name=lMNBs lab=VSS}
C {devices/lab_pin.sym} 220 370 0 1 {name=lMNBb lab=VSS}
T {copy of the OUT driver} 260 360 0 0 0.2 0.2 {}
T {cross-coupled pair} 660 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=MPKA W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -50 0 0 {name=lMPKAg lab=OUTB}
C {devices/lab_pin.sym} 720 -20 0 1 {name=lMPKAd lab=OUT}
C {devices/lab_pin.sym} 720 -80 0 1 {name=lMPKAs lab=VDD}
C {devices/lab_pin.sym} 720 -50 0 1 {name=lMPKAb lab=VDD}
T {a quarter of the driver, pulls the crossing together} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 90 0 0 {name=MNKA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 90 0 0 {name=lMNKAg lab=OUTB}
C {devices/lab_pin.sym} 720 60 0 1 {name=lMNKAd lab=OUT}
C {devices/lab_pin.sym} 720 120 0 1 {name=lMNKAs lab=VSS}
C {devices/lab_pin.sym} 720 90 0 1 {name=lMNKAb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 230 0 0 {name=MPKB W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 230 0 0 {name=lMPKBg lab=OUT}
C {devices/lab_pin.sym} 720 260 0 1 {name=lMPKBd lab=OUTB}
C {devices/lab_pin.sym} 720 200 0 1 {name=lMPKBs lab=VDD}
C {devices/lab_pin.sym} 720 230 0 1 {name=lMPKBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 370 0 0 {name=MNKB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 370 0 0 {name=lMNKBg lab=OUT}
C {devices/lab_pin.sym} 720 340 0 1 {name=lMNKBd lab=OUTB}
C {devices/lab_pin.sym} 720 400 0 1 {name=lMNKBs lab=VSS}
C {devices/lab_pin.sym} 720 370 0 1 {name=lMNKBb lab=VSS}
