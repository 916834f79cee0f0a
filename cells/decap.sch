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
C {sky130_fd_pr/res_generic_po.sym} 200 -250 0 0 {name=R1 W=0.5 L=14 model=res_generic_po spiceprefix=X mult=256}
C {devices/lab_pin.sym} 200 -280 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 -220 0 1 {name=l2 lab=GATE}
T {one 0.5 x 14 um poly strip a gate, 1.5 kohm, so twelve slices give
0.5 ohm in series with the bank, which damps the package resonance} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 W=5 L=4 nf=1 mult=256 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l3 lab=GATE}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l6 lab=VSS}
T {256 gates of 5 x 4 um in inversion, 40.6 pF a slice, twelve slices
for 487 pF, which puts the package resonance near 160 MHz, clear of
the 250 MHz clocks. Thin oxide for the density. 4 um keeps the
channel's own resistance below 0.1 ohm for the bank; the kit's
quasi-static model does not show it, so the damping is drawn in poly.} 260 -110 0 0 0.2 0.2 {}
