v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {ck250load.sch      dummy capture pins on the select lines} 0 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=CKB}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=VSS}
T {An n and a p gate on each input, so the load holds over the whole swing.
Each pair carries the charge of four capture pins at about 11.2 fF per um
of W at L = 1 um, which leaves the select nets about 4 ps slower than the
capture nets.} 200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MNC W=4.7 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -50 0 0 {name=lMNCg lab=CK}
C {devices/lab_pin.sym} 220 -80 0 1 {name=lMNCd lab=VSS}
C {devices/lab_pin.sym} 220 -20 0 1 {name=lMNCs lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 1 {name=lMNCb lab=VSS}
T {four CKC pins of 13.1 fF} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 90 0 0 {name=MPC W=4.7 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 90 0 0 {name=lMPCg lab=CK}
C {devices/lab_pin.sym} 220 60 0 1 {name=lMPCd lab=VDD}
C {devices/lab_pin.sym} 220 120 0 1 {name=lMPCs lab=VDD}
C {devices/lab_pin.sym} 220 90 0 1 {name=lMPCb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 230 0 0 {name=MNCB W=5.02 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 230 0 0 {name=lMNCBg lab=CKB}
C {devices/lab_pin.sym} 220 200 0 1 {name=lMNCBd lab=VSS}
C {devices/lab_pin.sym} 220 260 0 1 {name=lMNCBs lab=VSS}
C {devices/lab_pin.sym} 220 230 0 1 {name=lMNCBb lab=VSS}
T {four CKCB pins of 14.0 fF} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 370 0 0 {name=MPCB W=5.02 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 370 0 0 {name=lMPCBg lab=CKB}
C {devices/lab_pin.sym} 220 340 0 1 {name=lMPCBd lab=VDD}
C {devices/lab_pin.sym} 220 400 0 1 {name=lMPCBs lab=VDD}
C {devices/lab_pin.sym} 220 370 0 1 {name=lMPCBb lab=VDD}
