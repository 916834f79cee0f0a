v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux2_latch: 2:1 latch mux} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -270 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=CKC}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=CKCB}
C {devices/ipin.sym} 0 -180 0 0 {name=p5 lab=CKS}
C {devices/ipin.sym} 0 -150 0 0 {name=p6 lab=CKSB}
C {devices/opin.sym} 0 -120 0 0 {name=p7 lab=Y}
C {devices/iopin.sym} 0 -90 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 -60 0 0 {name=p9 lab=VSS}
T {capture clock} 300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1 lab=CKCB}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l2 lab=ck}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {about 2 fF on the clock pin} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPCK W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 0 0 0 {name=l5 lab=CKCB}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=ck}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=VDD}
T {} 680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MNCKB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 0 0 0 {name=l9 lab=CKC}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 960 0 0 1 {name=l12 lab=VSS}
T {about 2 fF on the clock pin} 1000 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPCKB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=CKC}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=ckb}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {} 1320 -10 0 0 0.2 0.2 {}
T {select clock} 300 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 160 0 0 {name=l17 lab=CKSB}
C {devices/lab_pin.sym} 320 130 0 1 {name=l18 lab=s1}
C {devices/lab_pin.sym} 320 190 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 160 0 1 {name=l20 lab=VSS}
T {about 2 fF on the clock pin} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 160 0 0 {name=l21 lab=CKSB}
C {devices/lab_pin.sym} 640 130 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 640 190 0 1 {name=l23 lab=s1}
C {devices/lab_pin.sym} 640 160 0 1 {name=l24 lab=VDD}
T {} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=MNS2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 160 0 0 {name=l25 lab=s1}
C {devices/lab_pin.sym} 960 130 0 1 {name=l26 lab=s2}
C {devices/lab_pin.sym} 960 190 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 960 160 0 1 {name=l28 lab=VSS}
T {long gate delays select past A} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 160 0 0 {name=MPS2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l29 lab=s1}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l31 lab=s2}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l32 lab=VDD}
T {} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 160 0 0 {name=MNS3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 160 0 0 {name=l33 lab=s2}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l34 lab=sel}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1600 160 0 1 {name=l36 lab=VSS}
T {drives mux and latch clock} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 160 0 0 {name=MPS3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l37 lab=s2}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l39 lab=sel}
C {devices/lab_pin.sym} 1920 160 0 1 {name=l40 lab=VDD}
T {} 1960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 160 0 0 {name=MNSB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 160 0 0 {name=l41 lab=CKS}
C {devices/lab_pin.sym} 2240 130 0 1 {name=l42 lab=sb1}
C {devices/lab_pin.sym} 2240 190 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2240 160 0 1 {name=l44 lab=VSS}
T {about 2 fF on the clock pin} 2280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 160 0 0 {name=MPSB1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l45 lab=CKS}
C {devices/lab_pin.sym} 2560 130 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2560 190 0 1 {name=l47 lab=sb1}
C {devices/lab_pin.sym} 2560 160 0 1 {name=l48 lab=VDD}
T {} 2600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 160 0 0 {name=MNSB2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2840 160 0 0 {name=l49 lab=sb1}
C {devices/lab_pin.sym} 2880 130 0 1 {name=l50 lab=sb2}
C {devices/lab_pin.sym} 2880 190 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2880 160 0 1 {name=l52 lab=VSS}
T {long gate delays select past A} 2920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 160 0 0 {name=MPSB2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3160 160 0 0 {name=l53 lab=sb1}
C {devices/lab_pin.sym} 3200 130 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 3200 190 0 1 {name=l55 lab=sb2}
C {devices/lab_pin.sym} 3200 160 0 1 {name=l56 lab=VDD}
T {} 3240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 160 0 0 {name=MNSB3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 160 0 0 {name=l57 lab=sb2}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l58 lab=selb}
C {devices/lab_pin.sym} 3520 190 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 3520 160 0 1 {name=l60 lab=VSS}
T {drives mux and latch clock} 3560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3820 160 0 0 {name=MPSB3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3800 160 0 0 {name=l61 lab=sb2}
C {devices/lab_pin.sym} 3840 130 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 3840 190 0 1 {name=l63 lab=selb}
C {devices/lab_pin.sym} 3840 160 0 1 {name=l64 lab=VDD}
T {} 3880 150 0 0 0.2 0.2 {}
T {latch clock} 300 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNL1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 320 0 0 {name=l65 lab=selb}
C {devices/lab_pin.sym} 320 290 0 1 {name=l66 lab=lat}
C {devices/lab_pin.sym} 320 350 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 320 0 1 {name=l68 lab=VSS}
T {one stage after the select} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 320 0 0 {name=MPL1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 320 0 0 {name=l69 lab=selb}
C {devices/lab_pin.sym} 640 290 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 640 350 0 1 {name=l71 lab=lat}
C {devices/lab_pin.sym} 640 320 0 1 {name=l72 lab=VDD}
T {} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 320 0 0 {name=MNL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 320 0 0 {name=l73 lab=sel}
C {devices/lab_pin.sym} 960 290 0 1 {name=l74 lab=latb}
C {devices/lab_pin.sym} 960 350 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 960 320 0 1 {name=l76 lab=VSS}
T {one stage after the select} 1000 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=MPL2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l77 lab=sel}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l79 lab=latb}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l80 lab=VDD}
T {} 1320 310 0 0 0.2 0.2 {}
T {A flip-flop} 300 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MNTAM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 480 0 0 {name=l81 lab=ckb}
C {devices/lab_pin.sym} 320 450 0 1 {name=l82 lab=A_m1}
C {devices/lab_pin.sym} 320 510 0 1 {name=l83 lab=A}
C {devices/lab_pin.sym} 320 480 0 1 {name=l84 lab=VSS}
T {minimum; data from kit buffer} 360 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 480 0 0 {name=MPTAM W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 480 0 0 {name=l85 lab=ck}
C {devices/lab_pin.sym} 640 450 0 1 {name=l86 lab=A}
C {devices/lab_pin.sym} 640 510 0 1 {name=l87 lab=A_m1}
C {devices/lab_pin.sym} 640 480 0 1 {name=l88 lab=VDD}
T {} 680 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 480 0 0 {name=MNAM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 480 0 0 {name=l89 lab=A_m1}
C {devices/lab_pin.sym} 960 450 0 1 {name=l90 lab=A_m2}
C {devices/lab_pin.sym} 960 510 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 960 480 0 1 {name=l92 lab=VSS}
T {master storage} 1000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MPAM W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l93 lab=A_m1}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l95 lab=A_m2}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l96 lab=VDD}
T {} 1320 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 480 0 0 {name=MNAMF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 480 0 0 {name=l97 lab=A_m2}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l98 lab=A_m3}
C {devices/lab_pin.sym} 1600 510 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1600 480 0 1 {name=l100 lab=VSS}
T {keeper, minimum} 1640 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 480 0 0 {name=MPAMF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l101 lab=A_m2}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l103 lab=A_m3}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l104 lab=VDD}
T {} 1960 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 480 0 0 {name=MNTAMF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l105 lab=ck}
C {devices/lab_pin.sym} 2240 450 0 1 {name=l106 lab=A_m1}
C {devices/lab_pin.sym} 2240 510 0 1 {name=l107 lab=A_m3}
C {devices/lab_pin.sym} 2240 480 0 1 {name=l108 lab=VSS}
T {keeper gate, minimum} 2280 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 480 0 0 {name=MPTAMF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l109 lab=ckb}
C {devices/lab_pin.sym} 2560 450 0 1 {name=l110 lab=A_m3}
C {devices/lab_pin.sym} 2560 510 0 1 {name=l111 lab=A_m1}
C {devices/lab_pin.sym} 2560 480 0 1 {name=l112 lab=VDD}
T {} 2600 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 480 0 0 {name=MNTAS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2840 480 0 0 {name=l113 lab=ck}
C {devices/lab_pin.sym} 2880 450 0 1 {name=l114 lab=A_s1}
C {devices/lab_pin.sym} 2880 510 0 1 {name=l115 lab=A_m2}
C {devices/lab_pin.sym} 2880 480 0 1 {name=l116 lab=VSS}
T {minimum} 2920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 480 0 0 {name=MPTAS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3160 480 0 0 {name=l117 lab=ckb}
C {devices/lab_pin.sym} 3200 450 0 1 {name=l118 lab=A_m2}
C {devices/lab_pin.sym} 3200 510 0 1 {name=l119 lab=A_s1}
C {devices/lab_pin.sym} 3200 480 0 1 {name=l120 lab=VDD}
T {} 3240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=MNAS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 480 0 0 {name=l121 lab=A_s1}
C {devices/lab_pin.sym} 3520 450 0 1 {name=l122 lab=aq}
C {devices/lab_pin.sym} 3520 510 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 3520 480 0 1 {name=l124 lab=VSS}
T {drives mux and latch} 3560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3820 480 0 0 {name=MPAS W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3800 480 0 0 {name=l125 lab=A_s1}
C {devices/lab_pin.sym} 3840 450 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 3840 510 0 1 {name=l127 lab=aq}
C {devices/lab_pin.sym} 3840 480 0 1 {name=l128 lab=VDD}
T {} 3880 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4140 480 0 0 {name=MNASF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 480 0 0 {name=l129 lab=aq}
C {devices/lab_pin.sym} 4160 450 0 1 {name=l130 lab=A_s3}
C {devices/lab_pin.sym} 4160 510 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 4160 480 0 1 {name=l132 lab=VSS}
T {keeper, minimum} 4200 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 480 0 0 {name=MPASF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4440 480 0 0 {name=l133 lab=aq}
C {devices/lab_pin.sym} 4480 450 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 4480 510 0 1 {name=l135 lab=A_s3}
C {devices/lab_pin.sym} 4480 480 0 1 {name=l136 lab=VDD}
T {} 4520 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4780 480 0 0 {name=MNTASF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4760 480 0 0 {name=l137 lab=ckb}
C {devices/lab_pin.sym} 4800 450 0 1 {name=l138 lab=A_s1}
C {devices/lab_pin.sym} 4800 510 0 1 {name=l139 lab=A_s3}
C {devices/lab_pin.sym} 4800 480 0 1 {name=l140 lab=VSS}
T {keeper gate, minimum} 4840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 480 0 0 {name=MPTASF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5080 480 0 0 {name=l141 lab=ck}
C {devices/lab_pin.sym} 5120 450 0 1 {name=l142 lab=A_s3}
C {devices/lab_pin.sym} 5120 510 0 1 {name=l143 lab=A_s1}
C {devices/lab_pin.sym} 5120 480 0 1 {name=l144 lab=VDD}
T {} 5160 470 0 0 0.2 0.2 {}
T {B flip-flop} 300 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MNTBM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 640 0 0 {name=l145 lab=ckb}
C {devices/lab_pin.sym} 320 610 0 1 {name=l146 lab=B_m1}
C {devices/lab_pin.sym} 320 670 0 1 {name=l147 lab=B}
C {devices/lab_pin.sym} 320 640 0 1 {name=l148 lab=VSS}
T {minimum; data from kit buffer} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=MPTBM W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 640 0 0 {name=l149 lab=ck}
C {devices/lab_pin.sym} 640 610 0 1 {name=l150 lab=B}
C {devices/lab_pin.sym} 640 670 0 1 {name=l151 lab=B_m1}
C {devices/lab_pin.sym} 640 640 0 1 {name=l152 lab=VDD}
T {} 680 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 640 0 0 {name=MNBM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 640 0 0 {name=l153 lab=B_m1}
C {devices/lab_pin.sym} 960 610 0 1 {name=l154 lab=B_m2}
C {devices/lab_pin.sym} 960 670 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 960 640 0 1 {name=l156 lab=VSS}
T {master storage} 1000 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=MPBM W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l157 lab=B_m1}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l159 lab=B_m2}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l160 lab=VDD}
T {} 1320 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 640 0 0 {name=MNBMF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 640 0 0 {name=l161 lab=B_m2}
C {devices/lab_pin.sym} 1600 610 0 1 {name=l162 lab=B_m3}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1600 640 0 1 {name=l164 lab=VSS}
T {keeper, minimum} 1640 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=MPBMF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l165 lab=B_m2}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l167 lab=B_m3}
C {devices/lab_pin.sym} 1920 640 0 1 {name=l168 lab=VDD}
T {} 1960 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 640 0 0 {name=MNTBMF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 640 0 0 {name=l169 lab=ck}
C {devices/lab_pin.sym} 2240 610 0 1 {name=l170 lab=B_m1}
C {devices/lab_pin.sym} 2240 670 0 1 {name=l171 lab=B_m3}
C {devices/lab_pin.sym} 2240 640 0 1 {name=l172 lab=VSS}
T {keeper gate, minimum} 2280 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 640 0 0 {name=MPTBMF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l173 lab=ckb}
C {devices/lab_pin.sym} 2560 610 0 1 {name=l174 lab=B_m3}
C {devices/lab_pin.sym} 2560 670 0 1 {name=l175 lab=B_m1}
C {devices/lab_pin.sym} 2560 640 0 1 {name=l176 lab=VDD}
T {} 2600 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 640 0 0 {name=MNTBS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2840 640 0 0 {name=l177 lab=ck}
C {devices/lab_pin.sym} 2880 610 0 1 {name=l178 lab=B_s1}
C {devices/lab_pin.sym} 2880 670 0 1 {name=l179 lab=B_m2}
C {devices/lab_pin.sym} 2880 640 0 1 {name=l180 lab=VSS}
T {minimum} 2920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 640 0 0 {name=MPTBS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3160 640 0 0 {name=l181 lab=ckb}
C {devices/lab_pin.sym} 3200 610 0 1 {name=l182 lab=B_m2}
C {devices/lab_pin.sym} 3200 670 0 1 {name=l183 lab=B_s1}
C {devices/lab_pin.sym} 3200 640 0 1 {name=l184 lab=VDD}
T {} 3240 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 640 0 0 {name=MNBS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 640 0 0 {name=l185 lab=B_s1}
C {devices/lab_pin.sym} 3520 610 0 1 {name=l186 lab=bq}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 3520 640 0 1 {name=l188 lab=VSS}
T {drives mux and latch} 3560 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3820 640 0 0 {name=MPBS W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3800 640 0 0 {name=l189 lab=B_s1}
C {devices/lab_pin.sym} 3840 610 0 1 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 3840 670 0 1 {name=l191 lab=bq}
C {devices/lab_pin.sym} 3840 640 0 1 {name=l192 lab=VDD}
T {} 3880 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4140 640 0 0 {name=MNBSF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 640 0 0 {name=l193 lab=bq}
C {devices/lab_pin.sym} 4160 610 0 1 {name=l194 lab=B_s3}
C {devices/lab_pin.sym} 4160 670 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 4160 640 0 1 {name=l196 lab=VSS}
T {keeper, minimum} 4200 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 640 0 0 {name=MPBSF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4440 640 0 0 {name=l197 lab=bq}
C {devices/lab_pin.sym} 4480 610 0 1 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 4480 670 0 1 {name=l199 lab=B_s3}
C {devices/lab_pin.sym} 4480 640 0 1 {name=l200 lab=VDD}
T {} 4520 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4780 640 0 0 {name=MNTBSF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4760 640 0 0 {name=l201 lab=ckb}
C {devices/lab_pin.sym} 4800 610 0 1 {name=l202 lab=B_s1}
C {devices/lab_pin.sym} 4800 670 0 1 {name=l203 lab=B_s3}
C {devices/lab_pin.sym} 4800 640 0 1 {name=l204 lab=VSS}
T {keeper gate, minimum} 4840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 640 0 0 {name=MPTBSF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5080 640 0 0 {name=l205 lab=ck}
C {devices/lab_pin.sym} 5120 610 0 1 {name=l206 lab=B_s3}
C {devices/lab_pin.sym} 5120 670 0 1 {name=l207 lab=B_s1}
C {devices/lab_pin.sym} 5120 640 0 1 {name=l208 lab=VDD}
T {} 5160 630 0 0 0.2 0.2 {}
T {B latch} 300 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNTL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 800 0 0 {name=l209 lab=lat}
C {devices/lab_pin.sym} 320 770 0 1 {name=l210 lab=l1}
C {devices/lab_pin.sym} 320 830 0 1 {name=l211 lab=bq}
C {devices/lab_pin.sym} 320 800 0 1 {name=l212 lab=VSS}
T {minimum} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MPTL W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 800 0 0 {name=l213 lab=latb}
C {devices/lab_pin.sym} 640 770 0 1 {name=l214 lab=bq}
C {devices/lab_pin.sym} 640 830 0 1 {name=l215 lab=l1}
C {devices/lab_pin.sym} 640 800 0 1 {name=l216 lab=VDD}
T {} 680 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 800 0 0 {name=MNL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 800 0 0 {name=l217 lab=l1}
C {devices/lab_pin.sym} 960 770 0 1 {name=l218 lab=l2}
C {devices/lab_pin.sym} 960 830 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 960 800 0 1 {name=l220 lab=VSS}
T {keeper, minimum} 1000 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=MPL W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l221 lab=l1}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l223 lab=l2}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l224 lab=VDD}
T {} 1320 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 800 0 0 {name=MNLF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 800 0 0 {name=l225 lab=l2}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l226 lab=l3}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 1600 800 0 1 {name=l228 lab=VSS}
T {keeper, minimum} 1640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 800 0 0 {name=MPLF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l229 lab=l2}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l231 lab=l3}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l232 lab=VDD}
T {} 1960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 800 0 0 {name=MNTLF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 800 0 0 {name=l233 lab=latb}
C {devices/lab_pin.sym} 2240 770 0 1 {name=l234 lab=l1}
C {devices/lab_pin.sym} 2240 830 0 1 {name=l235 lab=l3}
C {devices/lab_pin.sym} 2240 800 0 1 {name=l236 lab=VSS}
T {keeper gate, minimum} 2280 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 800 0 0 {name=MPTLF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l237 lab=lat}
C {devices/lab_pin.sym} 2560 770 0 1 {name=l238 lab=l3}
C {devices/lab_pin.sym} 2560 830 0 1 {name=l239 lab=l1}
C {devices/lab_pin.sym} 2560 800 0 1 {name=l240 lab=VDD}
T {} 2600 790 0 0 0.2 0.2 {}
T {select} 300 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MNXAC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 960 0 0 {name=l241 lab=sel}
C {devices/lab_pin.sym} 320 930 0 1 {name=l242 lab=yb}
C {devices/lab_pin.sym} 320 990 0 1 {name=l243 lab=n_xa}
C {devices/lab_pin.sym} 320 960 0 1 {name=l244 lab=VSS}
T {output gate is 4.5 um} 360 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 960 0 0 {name=MNXAD W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 960 0 0 {name=l245 lab=aq}
C {devices/lab_pin.sym} 640 930 0 1 {name=l246 lab=n_xa}
C {devices/lab_pin.sym} 640 990 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 640 960 0 1 {name=l248 lab=VSS}
T {} 680 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 960 0 0 {name=MPXAC W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 960 0 0 {name=l249 lab=selb}
C {devices/lab_pin.sym} 960 930 0 1 {name=l250 lab=p_xa}
C {devices/lab_pin.sym} 960 990 0 1 {name=l251 lab=yb}
C {devices/lab_pin.sym} 960 960 0 1 {name=l252 lab=VDD}
T {} 1000 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 960 0 0 {name=MPXAD W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l253 lab=aq}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l255 lab=p_xa}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l256 lab=VDD}
T {} 1320 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 960 0 0 {name=MNXBC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 960 0 0 {name=l257 lab=selb}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l258 lab=yb}
C {devices/lab_pin.sym} 1600 990 0 1 {name=l259 lab=n_xb}
C {devices/lab_pin.sym} 1600 960 0 1 {name=l260 lab=VSS}
T {output gate is 4.5 um} 1640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 960 0 0 {name=MNXBD W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 960 0 0 {name=l261 lab=l1}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l262 lab=n_xb}
C {devices/lab_pin.sym} 1920 990 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1920 960 0 1 {name=l264 lab=VSS}
T {} 1960 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 960 0 0 {name=MPXBC W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 960 0 0 {name=l265 lab=sel}
C {devices/lab_pin.sym} 2240 930 0 1 {name=l266 lab=p_xb}
C {devices/lab_pin.sym} 2240 990 0 1 {name=l267 lab=yb}
C {devices/lab_pin.sym} 2240 960 0 1 {name=l268 lab=VDD}
T {} 2280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 960 0 0 {name=MPXBD W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 960 0 0 {name=l269 lab=l1}
C {devices/lab_pin.sym} 2560 930 0 1 {name=l270 lab=VDD}
C {devices/lab_pin.sym} 2560 990 0 1 {name=l271 lab=p_xb}
C {devices/lab_pin.sym} 2560 960 0 1 {name=l272 lab=VDD}
T {} 2600 950 0 0 0.2 0.2 {}
T {output} 300 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1120 0 0 {name=MNY W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l273 lab=yb}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l274 lab=Y}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l276 lab=VSS}
T {ser4 D input and 20 fF route} 360 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1120 0 0 {name=MPY W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 1120 0 0 {name=l277 lab=yb}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l278 lab=VDD}
C {devices/lab_pin.sym} 640 1150 0 1 {name=l279 lab=Y}
C {devices/lab_pin.sym} 640 1120 0 1 {name=l280 lab=VDD}
T {} 680 1110 0 0 0.2 0.2 {}
