v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {ser4.sch           4:1 pulse-gated serialiser} 0 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} 0 -270 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=D2}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} 0 -180 0 0 {name=p5 lab=P0}
C {devices/ipin.sym} 0 -150 0 0 {name=p6 lab=P1}
C {devices/ipin.sym} 0 -120 0 0 {name=p7 lab=P2}
C {devices/ipin.sym} 0 -90 0 0 {name=p8 lab=P3}
C {devices/ipin.sym} 0 -60 0 0 {name=p9 lab=PB0}
C {devices/ipin.sym} 0 -30 0 0 {name=p10 lab=PB1}
C {devices/ipin.sym} 0 0 0 0 {name=p11 lab=PB2}
C {devices/ipin.sym} 0 30 0 0 {name=p12 lab=PB3}
C {devices/opin.sym} 0 60 0 0 {name=p13 lab=Q}
C {devices/opin.sym} 0 90 0 0 {name=p14 lab=QB}
C {devices/iopin.sym} 0 120 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} 0 150 0 0 {name=p16 lab=VSS}
T {Each stack's inner node is driven from its data between slots, by MNX/MPX on the Q side} 300 -180 0 0 0.25 0.25 {}
T {and MNY/MPY on the QB side, so that no edge depends on the bit the slot sent a frame earlier.} 300 -150 0 0 0.25 0.25 {}
T {slot 0} 300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI0 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1 lab=D0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l2 lab=db0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {complement data, off the pulse path} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPI0 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 0 0 0 {name=l5 lab=D0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=db0}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=VDD}
T {db settles well inside a UI} 680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MNX0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 0 0 0 {name=l9 lab=D0}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l10 lab=sp_q0}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {presets sp_q, minimum width} 1000 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPX0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=D0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=sn_q0}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {presets sn_q, minimum width} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=MNY0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l17 lab=db0}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l18 lab=sp_b0}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l20 lab=VSS}
T {presets sp_b, minimum width} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPY0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l21 lab=db0}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 lab=sn_b0}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 lab=VDD}
T {presets sn_b, minimum width} 1960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 0 0 0 {name=MNCQ0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l25 lab=P0}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l26 lab=xq}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l27 lab=sn_q0}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l28 lab=VSS}
T {6 fF budget on P} 2280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 0 0 0 {name=MNDQ0 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l29 lab=D0}
C {devices/lab_pin.sym} 2560 -30 0 1 {name=l30 lab=sn_q0}
C {devices/lab_pin.sym} 2560 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l32 lab=VSS}
T {1.2, held back to the keeper-slowed p stack} 2600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 0 0 0 {name=MPCQ0 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l33 lab=PB0}
C {devices/lab_pin.sym} 2880 -30 0 1 {name=l34 lab=sp_q0}
C {devices/lab_pin.sym} 2880 30 0 1 {name=l35 lab=xq}
C {devices/lab_pin.sym} 2880 0 0 1 {name=l36 lab=VDD}
T {6 fF budget on PB} 2920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 0 0 0 {name=MPDQ0 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l37 lab=D0}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 3200 30 0 1 {name=l39 lab=sp_q0}
C {devices/lab_pin.sym} 3200 0 0 1 {name=l40 lab=VDD}
T {widened, MPCQ is held by PB} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MNCB0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l41 lab=P0}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l42 lab=xb}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l43 lab=sn_b0}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l44 lab=VSS}
T {6 fF budget on P} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 0 0 0 {name=MNDB0 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3800 0 0 0 {name=l45 lab=db0}
C {devices/lab_pin.sym} 3840 -30 0 1 {name=l46 lab=sn_b0}
C {devices/lab_pin.sym} 3840 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3840 0 0 1 {name=l48 lab=VSS}
T {1.2, held back to the keeper-slowed p stack} 3880 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 0 0 0 {name=MPCB0 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 0 0 0 {name=l49 lab=PB0}
C {devices/lab_pin.sym} 4160 -30 0 1 {name=l50 lab=sp_b0}
C {devices/lab_pin.sym} 4160 30 0 1 {name=l51 lab=xb}
C {devices/lab_pin.sym} 4160 0 0 1 {name=l52 lab=VDD}
T {6 fF budget on PB} 4200 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 0 0 0 {name=MPDB0 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4440 0 0 0 {name=l53 lab=db0}
C {devices/lab_pin.sym} 4480 -30 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 4480 30 0 1 {name=l55 lab=sp_b0}
C {devices/lab_pin.sym} 4480 0 0 1 {name=l56 lab=VDD}
T {widened, MPCB is held by PB} 4520 -10 0 0 0.2 0.2 {}
T {slot 1} 300 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MNI1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 160 0 0 {name=l57 lab=D1}
C {devices/lab_pin.sym} 320 130 0 1 {name=l58 lab=db1}
C {devices/lab_pin.sym} 320 190 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 160 0 1 {name=l60 lab=VSS}
T {complement data, off the pulse path} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=MPI1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 160 0 0 {name=l61 lab=D1}
C {devices/lab_pin.sym} 640 130 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 640 190 0 1 {name=l63 lab=db1}
C {devices/lab_pin.sym} 640 160 0 1 {name=l64 lab=VDD}
T {db settles well inside a UI} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=MNX1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 160 0 0 {name=l65 lab=D1}
C {devices/lab_pin.sym} 960 130 0 1 {name=l66 lab=sp_q1}
C {devices/lab_pin.sym} 960 190 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 960 160 0 1 {name=l68 lab=VSS}
T {presets sp_q, minimum width} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 160 0 0 {name=MPX1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l69 lab=D1}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l71 lab=sn_q1}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l72 lab=VDD}
T {presets sn_q, minimum width} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 160 0 0 {name=MNY1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 160 0 0 {name=l73 lab=db1}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l74 lab=sp_b1}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1600 160 0 1 {name=l76 lab=VSS}
T {presets sp_b, minimum width} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 160 0 0 {name=MPY1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l77 lab=db1}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l79 lab=sn_b1}
C {devices/lab_pin.sym} 1920 160 0 1 {name=l80 lab=VDD}
T {presets sn_b, minimum width} 1960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 160 0 0 {name=MNCQ1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 160 0 0 {name=l81 lab=P1}
C {devices/lab_pin.sym} 2240 130 0 1 {name=l82 lab=xq}
C {devices/lab_pin.sym} 2240 190 0 1 {name=l83 lab=sn_q1}
C {devices/lab_pin.sym} 2240 160 0 1 {name=l84 lab=VSS}
T {6 fF budget on P} 2280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 160 0 0 {name=MNDQ1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l85 lab=D1}
C {devices/lab_pin.sym} 2560 130 0 1 {name=l86 lab=sn_q1}
C {devices/lab_pin.sym} 2560 190 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2560 160 0 1 {name=l88 lab=VSS}
T {1.2, held back to the keeper-slowed p stack} 2600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 160 0 0 {name=MPCQ1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2840 160 0 0 {name=l89 lab=PB1}
C {devices/lab_pin.sym} 2880 130 0 1 {name=l90 lab=sp_q1}
C {devices/lab_pin.sym} 2880 190 0 1 {name=l91 lab=xq}
C {devices/lab_pin.sym} 2880 160 0 1 {name=l92 lab=VDD}
T {6 fF budget on PB} 2920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 160 0 0 {name=MPDQ1 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3160 160 0 0 {name=l93 lab=D1}
C {devices/lab_pin.sym} 3200 130 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 3200 190 0 1 {name=l95 lab=sp_q1}
C {devices/lab_pin.sym} 3200 160 0 1 {name=l96 lab=VDD}
T {widened, MPCQ is held by PB} 3240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 160 0 0 {name=MNCB1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 160 0 0 {name=l97 lab=P1}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l98 lab=xb}
C {devices/lab_pin.sym} 3520 190 0 1 {name=l99 lab=sn_b1}
C {devices/lab_pin.sym} 3520 160 0 1 {name=l100 lab=VSS}
T {6 fF budget on P} 3560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 160 0 0 {name=MNDB1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3800 160 0 0 {name=l101 lab=db1}
C {devices/lab_pin.sym} 3840 130 0 1 {name=l102 lab=sn_b1}
C {devices/lab_pin.sym} 3840 190 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 3840 160 0 1 {name=l104 lab=VSS}
T {1.2, held back to the keeper-slowed p stack} 3880 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 160 0 0 {name=MPCB1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 160 0 0 {name=l105 lab=PB1}
C {devices/lab_pin.sym} 4160 130 0 1 {name=l106 lab=sp_b1}
C {devices/lab_pin.sym} 4160 190 0 1 {name=l107 lab=xb}
C {devices/lab_pin.sym} 4160 160 0 1 {name=l108 lab=VDD}
T {6 fF budget on PB} 4200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 160 0 0 {name=MPDB1 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4440 160 0 0 {name=l109 lab=db1}
C {devices/lab_pin.sym} 4480 130 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 4480 190 0 1 {name=l111 lab=sp_b1}
C {devices/lab_pin.sym} 4480 160 0 1 {name=l112 lab=VDD}
T {widened, MPCB is held by PB} 4520 150 0 0 0.2 0.2 {}
T {slot 2} 300 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNI2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 320 0 0 {name=l113 lab=D2}
C {devices/lab_pin.sym} 320 290 0 1 {name=l114 lab=db2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 320 320 0 1 {name=l116 lab=VSS}
T {complement data, off the pulse path} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 320 0 0 {name=MPI2 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 320 0 0 {name=l117 lab=D2}
C {devices/lab_pin.sym} 640 290 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 640 350 0 1 {name=l119 lab=db2}
C {devices/lab_pin.sym} 640 320 0 1 {name=l120 lab=VDD}
T {db settles well inside a UI} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 320 0 0 {name=MNX2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 320 0 0 {name=l121 lab=D2}
C {devices/lab_pin.sym} 960 290 0 1 {name=l122 lab=sp_q2}
C {devices/lab_pin.sym} 960 350 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 960 320 0 1 {name=l124 lab=VSS}
T {presets sp_q, minimum width} 1000 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=MPX2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l125 lab=D2}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l127 lab=sn_q2}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l128 lab=VDD}
T {presets sn_q, minimum width} 1320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 320 0 0 {name=MNY2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l129 lab=db2}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l130 lab=sp_b2}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1600 320 0 1 {name=l132 lab=VSS}
T {presets sp_b, minimum width} 1640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 320 0 0 {name=MPY2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l133 lab=db2}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l135 lab=sn_b2}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l136 lab=VDD}
T {presets sn_b, minimum width} 1960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 320 0 0 {name=MNCQ2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 320 0 0 {name=l137 lab=P2}
C {devices/lab_pin.sym} 2240 290 0 1 {name=l138 lab=xq}
C {devices/lab_pin.sym} 2240 350 0 1 {name=l139 lab=sn_q2}
C {devices/lab_pin.sym} 2240 320 0 1 {name=l140 lab=VSS}
T {6 fF budget on P} 2280 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 320 0 0 {name=MNDQ2 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l141 lab=D2}
C {devices/lab_pin.sym} 2560 290 0 1 {name=l142 lab=sn_q2}
C {devices/lab_pin.sym} 2560 350 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2560 320 0 1 {name=l144 lab=VSS}
T {1.2, held back to the keeper-slowed p stack} 2600 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 320 0 0 {name=MPCQ2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2840 320 0 0 {name=l145 lab=PB2}
C {devices/lab_pin.sym} 2880 290 0 1 {name=l146 lab=sp_q2}
C {devices/lab_pin.sym} 2880 350 0 1 {name=l147 lab=xq}
C {devices/lab_pin.sym} 2880 320 0 1 {name=l148 lab=VDD}
T {6 fF budget on PB} 2920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 320 0 0 {name=MPDQ2 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3160 320 0 0 {name=l149 lab=D2}
C {devices/lab_pin.sym} 3200 290 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 3200 350 0 1 {name=l151 lab=sp_q2}
C {devices/lab_pin.sym} 3200 320 0 1 {name=l152 lab=VDD}
T {widened, MPCQ is held by PB} 3240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MNCB2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 320 0 0 {name=l153 lab=P2}
C {devices/lab_pin.sym} 3520 290 0 1 {name=l154 lab=xb}
C {devices/lab_pin.sym} 3520 350 0 1 {name=l155 lab=sn_b2}
C {devices/lab_pin.sym} 3520 320 0 1 {name=l156 lab=VSS}
T {6 fF budget on P} 3560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 320 0 0 {name=MNDB2 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3800 320 0 0 {name=l157 lab=db2}
C {devices/lab_pin.sym} 3840 290 0 1 {name=l158 lab=sn_b2}
C {devices/lab_pin.sym} 3840 350 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 3840 320 0 1 {name=l160 lab=VSS}
T {1.2, held back to the keeper-slowed p stack} 3880 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 320 0 0 {name=MPCB2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 320 0 0 {name=l161 lab=PB2}
C {devices/lab_pin.sym} 4160 290 0 1 {name=l162 lab=sp_b2}
C {devices/lab_pin.sym} 4160 350 0 1 {name=l163 lab=xb}
C {devices/lab_pin.sym} 4160 320 0 1 {name=l164 lab=VDD}
T {6 fF budget on PB} 4200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 320 0 0 {name=MPDB2 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4440 320 0 0 {name=l165 lab=db2}
C {devices/lab_pin.sym} 4480 290 0 1 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 4480 350 0 1 {name=l167 lab=sp_b2}
C {devices/lab_pin.sym} 4480 320 0 1 {name=l168 lab=VDD}
T {widened, MPCB is held by PB} 4520 310 0 0 0.2 0.2 {}
T {slot 3} 300 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MNI3 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 480 0 0 {name=l169 lab=D3}
C {devices/lab_pin.sym} 320 450 0 1 {name=l170 lab=db3}
C {devices/lab_pin.sym} 320 510 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 320 480 0 1 {name=l172 lab=VSS}
T {complement data, off the pulse path} 360 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 480 0 0 {name=MPI3 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 480 0 0 {name=l173 lab=D3}
C {devices/lab_pin.sym} 640 450 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 640 510 0 1 {name=l175 lab=db3}
C {devices/lab_pin.sym} 640 480 0 1 {name=l176 lab=VDD}
T {db settles well inside a UI} 680 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 480 0 0 {name=MNX3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 480 0 0 {name=l177 lab=D3}
C {devices/lab_pin.sym} 960 450 0 1 {name=l178 lab=sp_q3}
C {devices/lab_pin.sym} 960 510 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 960 480 0 1 {name=l180 lab=VSS}
T {presets sp_q, minimum width} 1000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MPX3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l181 lab=D3}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l183 lab=sn_q3}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l184 lab=VDD}
T {presets sn_q, minimum width} 1320 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 480 0 0 {name=MNY3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 480 0 0 {name=l185 lab=db3}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l186 lab=sp_b3}
C {devices/lab_pin.sym} 1600 510 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1600 480 0 1 {name=l188 lab=VSS}
T {presets sp_b, minimum width} 1640 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 480 0 0 {name=MPY3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l189 lab=db3}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l191 lab=sn_b3}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l192 lab=VDD}
T {presets sn_b, minimum width} 1960 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 480 0 0 {name=MNCQ3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l193 lab=P3}
C {devices/lab_pin.sym} 2240 450 0 1 {name=l194 lab=xq}
C {devices/lab_pin.sym} 2240 510 0 1 {name=l195 lab=sn_q3}
C {devices/lab_pin.sym} 2240 480 0 1 {name=l196 lab=VSS}
T {6 fF budget on P} 2280 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 480 0 0 {name=MNDQ3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l197 lab=D3}
C {devices/lab_pin.sym} 2560 450 0 1 {name=l198 lab=sn_q3}
C {devices/lab_pin.sym} 2560 510 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 2560 480 0 1 {name=l200 lab=VSS}
T {1.2, held back to the keeper-slowed p stack} 2600 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 480 0 0 {name=MPCQ3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2840 480 0 0 {name=l201 lab=PB3}
C {devices/lab_pin.sym} 2880 450 0 1 {name=l202 lab=sp_q3}
C {devices/lab_pin.sym} 2880 510 0 1 {name=l203 lab=xq}
C {devices/lab_pin.sym} 2880 480 0 1 {name=l204 lab=VDD}
T {6 fF budget on PB} 2920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 480 0 0 {name=MPDQ3 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3160 480 0 0 {name=l205 lab=D3}
C {devices/lab_pin.sym} 3200 450 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 3200 510 0 1 {name=l207 lab=sp_q3}
C {devices/lab_pin.sym} 3200 480 0 1 {name=l208 lab=VDD}
T {widened, MPCQ is held by PB} 3240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=MNCB3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 480 0 0 {name=l209 lab=P3}
C {devices/lab_pin.sym} 3520 450 0 1 {name=l210 lab=xb}
C {devices/lab_pin.sym} 3520 510 0 1 {name=l211 lab=sn_b3}
C {devices/lab_pin.sym} 3520 480 0 1 {name=l212 lab=VSS}
T {6 fF budget on P} 3560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 480 0 0 {name=MNDB3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3800 480 0 0 {name=l213 lab=db3}
C {devices/lab_pin.sym} 3840 450 0 1 {name=l214 lab=sn_b3}
C {devices/lab_pin.sym} 3840 510 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 3840 480 0 1 {name=l216 lab=VSS}
T {1.2, held back to the keeper-slowed p stack} 3880 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 480 0 0 {name=MPCB3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 480 0 0 {name=l217 lab=PB3}
C {devices/lab_pin.sym} 4160 450 0 1 {name=l218 lab=sp_b3}
C {devices/lab_pin.sym} 4160 510 0 1 {name=l219 lab=xb}
C {devices/lab_pin.sym} 4160 480 0 1 {name=l220 lab=VDD}
T {6 fF budget on PB} 4200 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 480 0 0 {name=MPDB3 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4440 480 0 0 {name=l221 lab=db3}
C {devices/lab_pin.sym} 4480 450 0 1 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 4480 510 0 1 {name=l223 lab=sp_b3}
C {devices/lab_pin.sym} 4480 480 0 1 {name=l224 lab=VDD}
T {widened, MPCB is held by PB} 4520 470 0 0 0.2 0.2 {}
T {outputs} 300 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MNQ W=2.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 640 0 0 {name=l225 lab=xq}
C {devices/lab_pin.sym} 320 610 0 1 {name=l226 lab=Q}
C {devices/lab_pin.sym} 320 670 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 320 640 0 1 {name=l228 lab=VSS}
T {Q fall into 35 fF} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=MPQ W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 640 0 0 {name=l229 lab=xq}
C {devices/lab_pin.sym} 640 610 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 640 670 0 1 {name=l231 lab=Q}
C {devices/lab_pin.sym} 640 640 0 1 {name=l232 lab=VDD}
T {Q rise matched to fall} 680 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 640 0 0 {name=MNQB W=2.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 640 0 0 {name=l233 lab=xb}
C {devices/lab_pin.sym} 960 610 0 1 {name=l234 lab=QB}
C {devices/lab_pin.sym} 960 670 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 960 640 0 1 {name=l236 lab=VSS}
T {same as Q} 1000 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=MPQB W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l237 lab=xb}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l238 lab=VDD}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l239 lab=QB}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l240 lab=VDD}
T {same as Q} 1320 630 0 0 0.2 0.2 {}
T {keepers} 300 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNKQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 800 0 0 {name=l241 lab=xb}
C {devices/lab_pin.sym} 320 770 0 1 {name=l242 lab=xq}
C {devices/lab_pin.sym} 320 830 0 1 {name=l243 lab=kn_q}
C {devices/lab_pin.sym} 320 800 0 1 {name=l244 lab=VSS}
T {keeper switch, gated from the other output} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MPKQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 800 0 0 {name=l245 lab=xb}
C {devices/lab_pin.sym} 640 830 0 1 {name=l246 lab=xq}
C {devices/lab_pin.sym} 640 770 0 1 {name=l247 lab=kp_q}
C {devices/lab_pin.sym} 640 800 0 1 {name=l248 lab=VDD}
T {keeper switch, gated from the other output} 680 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 800 0 0 {name=MNKB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 800 0 0 {name=l249 lab=xq}
C {devices/lab_pin.sym} 960 770 0 1 {name=l250 lab=xb}
C {devices/lab_pin.sym} 960 830 0 1 {name=l251 lab=kn_b}
C {devices/lab_pin.sym} 960 800 0 1 {name=l252 lab=VSS}
T {keeper switch, gated from the other output} 1000 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=MPKB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l253 lab=xq}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l254 lab=xb}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l255 lab=kp_b}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l256 lab=VDD}
T {keeper switch, gated from the other output} 1320 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNLQ W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 900 0 0 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 320 870 0 1 {name=l258 lab=kn_q}
C {devices/lab_pin.sym} 320 930 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 320 900 0 1 {name=l260 lab=VSS}
T {long gate sets the keeper current} 360 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 900 0 0 {name=MPLQ W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 900 0 0 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 640 930 0 1 {name=l262 lab=kp_q}
C {devices/lab_pin.sym} 640 870 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 640 900 0 1 {name=l264 lab=VDD}
T {long gate sets the keeper current} 680 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 900 0 0 {name=MNLB W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 900 0 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 960 870 0 1 {name=l266 lab=kn_b}
C {devices/lab_pin.sym} 960 930 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 960 900 0 1 {name=l268 lab=VSS}
T {long gate sets the keeper current} 1000 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 900 0 0 {name=MPLB W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l269 lab=VSS}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l270 lab=kp_b}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 1280 900 0 1 {name=l272 lab=VDD}
T {long gate sets the keeper current} 1320 890 0 0 0.2 0.2 {}
T {Keepers hold xq and xb while no slot drives them, as when the phases stop.} 300 1000 0 0 0.25 0.25 {}
T {Each is gated from the other output, which moves with it, so that it lets go early in every slot.} 300 1030 0 0 0.25 0.25 {}
