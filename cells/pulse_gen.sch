v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen: four one-UI slot pulses} 0 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -460 0 0 {name=p1 lab=CK0}
C {devices/ipin.sym} 0 -430 0 0 {name=p2 lab=CK90}
C {devices/ipin.sym} 0 -400 0 0 {name=p3 lab=CK180}
C {devices/ipin.sym} 0 -370 0 0 {name=p4 lab=CK270}
C {devices/opin.sym} 0 -340 0 0 {name=p5 lab=P0}
C {devices/opin.sym} 0 -310 0 0 {name=p6 lab=P1}
C {devices/opin.sym} 0 -280 0 0 {name=p7 lab=P2}
C {devices/opin.sym} 0 -250 0 0 {name=p8 lab=P3}
C {devices/opin.sym} 0 -220 0 0 {name=p9 lab=PB0}
C {devices/opin.sym} 0 -190 0 0 {name=p10 lab=PB1}
C {devices/opin.sym} 0 -160 0 0 {name=p11 lab=PB2}
C {devices/opin.sym} 0 -130 0 0 {name=p12 lab=PB3}
C {devices/iopin.sym} 0 -100 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} 0 -70 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1 lab=CK0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l2 lab=PN0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VDD}
T {NAND rise matched to NOR fall} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPB0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l5 lab=CK270}
C {devices/lab_pin.sym} 720 30 0 1 {name=l6 lab=PN0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
T {NAND rise matched to NOR fall} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNA0 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l9 lab=CK0}
C {devices/lab_pin.sym} 420 70 0 1 {name=l10 lab=PN0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l11 lab=PS0}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 lab=VSS}
T {series pair, fall matched} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB0 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l13 lab=CK270}
C {devices/lab_pin.sym} 420 170 0 1 {name=l14 lab=PS0}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {series pair, fall matched} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPP1_0 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=PN0}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l18 lab=PX0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=VDD}
T {P/N 2.4 balances the chain} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNP1_0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 100 0 0 {name=l21 lab=PN0}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l22 lab=PX0}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l24 lab=VSS}
T {first taper step} 1060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPP2_0 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l25 lab=PX0}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l26 lab=PY0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 lab=VDD}
T {P/N 2.2 balances the chain} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNP2_0 W=3.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l29 lab=PX0}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l30 lab=PY0}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l32 lab=VSS}
T {taper about 3.5} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPP3_0 W=26 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l33 lab=PY0}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l34 lab=P0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l36 lab=VDD}
T {P/N 2.4, edges under 60 ps at ss} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNP3_0 W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l37 lab=PY0}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l38 lab=P0}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l40 lab=VSS}
T {drives 8 ser4 inputs and route} 1860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MQA0 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l41 lab=CK90}
C {devices/lab_pin.sym} 420 630 0 1 {name=l42 lab=QS0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l44 lab=VDD}
T {series pair, rise matched to NAND fall} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MQB0 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 700 0 0 {name=l45 lab=CK180}
C {devices/lab_pin.sym} 420 730 0 1 {name=l46 lab=QN0}
C {devices/lab_pin.sym} 420 670 0 1 {name=l47 lab=QS0}
C {devices/lab_pin.sym} 420 700 0 1 {name=l48 lab=VDD}
T {series pair, rise matched to NAND fall} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MRA0 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 800 0 0 {name=l49 lab=CK90}
C {devices/lab_pin.sym} 420 770 0 1 {name=l50 lab=QN0}
C {devices/lab_pin.sym} 420 830 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l52 lab=VSS}
T {NOR fall matched to NAND rise} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MRB0 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 800 0 0 {name=l53 lab=CK180}
C {devices/lab_pin.sym} 720 770 0 1 {name=l54 lab=QN0}
C {devices/lab_pin.sym} 720 830 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l56 lab=VSS}
T {NOR fall matched to NAND rise} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPQ1_0 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 600 0 0 {name=l57 lab=QN0}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l58 lab=QX0}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l60 lab=VDD}
T {same chain as the P side} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MNQ1_0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 700 0 0 {name=l61 lab=QN0}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l62 lab=QX0}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l64 lab=VSS}
T {same chain as the P side} 1060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPQ2_0 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l65 lab=QX0}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l66 lab=QY0}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l68 lab=VDD}
T {same chain as the P side} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MNQ2_0 W=3.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l69 lab=QX0}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l70 lab=QY0}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l72 lab=VSS}
T {same chain as the P side} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPQ3_0 W=26 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l73 lab=QY0}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l74 lab=PB0}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l76 lab=VDD}
T {same chain as the P side} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MNQ3_0 W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l77 lab=QY0}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l78 lab=PB0}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l80 lab=VSS}
T {same chain as the P side} 1860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPA1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l81 lab=CK90}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l82 lab=PN1}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l84 lab=VDD}
T {NAND rise matched to NOR fall} 2660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MPB1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l85 lab=CK0}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l86 lab=PN1}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l88 lab=VDD}
T {NAND rise matched to NOR fall} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MNA1 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l89 lab=CK90}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l90 lab=PN1}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l91 lab=PS1}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l92 lab=VSS}
T {series pair, fall matched} 2660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MNB1 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l93 lab=CK0}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l94 lab=PS1}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l96 lab=VSS}
T {series pair, fall matched} 2660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPP1_1 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l97 lab=PN1}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l98 lab=PX1}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l100 lab=VDD}
T {P/N 2.4 balances the chain} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MNP1_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l101 lab=PN1}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l102 lab=PX1}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l104 lab=VSS}
T {first taper step} 3260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPP2_1 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l105 lab=PX1}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l106 lab=PY1}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l108 lab=VDD}
T {P/N 2.2 balances the chain} 3660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MNP2_1 W=3.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l109 lab=PX1}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l110 lab=PY1}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l112 lab=VSS}
T {taper about 3.5} 3660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MPP3_1 W=26 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l113 lab=PY1}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l114 lab=P1}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l116 lab=VDD}
T {P/N 2.4, edges under 60 ps at ss} 4060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=MNP3_1 W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l117 lab=PY1}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l118 lab=P1}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 4020 100 0 1 {name=l120 lab=VSS}
T {drives 8 ser4 inputs and route} 4060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MQA1 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l121 lab=CK180}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l122 lab=QS1}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l124 lab=VDD}
T {series pair, rise matched to NAND fall} 2660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 700 0 0 {name=MQB1 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l125 lab=CK270}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l126 lab=QN1}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l127 lab=QS1}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l128 lab=VDD}
T {series pair, rise matched to NAND fall} 2660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MRA1 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l129 lab=CK180}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l130 lab=QN1}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l132 lab=VSS}
T {NOR fall matched to NAND rise} 2660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 800 0 0 {name=MRB1 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l133 lab=CK270}
C {devices/lab_pin.sym} 2920 770 0 1 {name=l134 lab=QN1}
C {devices/lab_pin.sym} 2920 830 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2920 800 0 1 {name=l136 lab=VSS}
T {NOR fall matched to NAND rise} 2960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MPQ1_1 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l137 lab=QN1}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l138 lab=QX1}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l140 lab=VDD}
T {same chain as the P side} 3260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=MNQ1_1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l141 lab=QN1}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l142 lab=QX1}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l144 lab=VSS}
T {same chain as the P side} 3260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=MPQ2_1 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l145 lab=QX1}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l146 lab=QY1}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l148 lab=VDD}
T {same chain as the P side} 3660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MNQ2_1 W=3.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l149 lab=QX1}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l150 lab=QY1}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l152 lab=VSS}
T {same chain as the P side} 3660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MPQ3_1 W=26 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l153 lab=QY1}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l154 lab=PB1}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l156 lab=VDD}
T {same chain as the P side} 4060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 700 0 0 {name=MNQ3_1 W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3980 700 0 0 {name=l157 lab=QY1}
C {devices/lab_pin.sym} 4020 670 0 1 {name=l158 lab=PB1}
C {devices/lab_pin.sym} 4020 730 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 4020 700 0 1 {name=l160 lab=VSS}
T {same chain as the P side} 4060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MPA2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l161 lab=CK180}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l162 lab=PN2}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l164 lab=VDD}
T {NAND rise matched to NOR fall} 4860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 0 0 0 {name=MPB2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l165 lab=CK90}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l166 lab=PN2}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l168 lab=VDD}
T {NAND rise matched to NOR fall} 5160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 100 0 0 {name=MNA2 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4780 100 0 0 {name=l169 lab=CK180}
C {devices/lab_pin.sym} 4820 70 0 1 {name=l170 lab=PN2}
C {devices/lab_pin.sym} 4820 130 0 1 {name=l171 lab=PS2}
C {devices/lab_pin.sym} 4820 100 0 1 {name=l172 lab=VSS}
T {series pair, fall matched} 4860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MNB2 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l173 lab=CK90}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l174 lab=PS2}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l176 lab=VSS}
T {series pair, fall matched} 4860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MPP1_2 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l177 lab=PN2}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l178 lab=PX2}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l180 lab=VDD}
T {P/N 2.4 balances the chain} 5460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 100 0 0 {name=MNP1_2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5380 100 0 0 {name=l181 lab=PN2}
C {devices/lab_pin.sym} 5420 70 0 1 {name=l182 lab=PX2}
C {devices/lab_pin.sym} 5420 130 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 5420 100 0 1 {name=l184 lab=VSS}
T {first taper step} 5460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MPP2_2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l185 lab=PX2}
C {devices/lab_pin.sym} 5820 30 0 1 {name=l186 lab=PY2}
C {devices/lab_pin.sym} 5820 -30 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 5820 0 0 1 {name=l188 lab=VDD}
T {P/N 2.2 balances the chain} 5860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 100 0 0 {name=MNP2_2 W=3.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5780 100 0 0 {name=l189 lab=PX2}
C {devices/lab_pin.sym} 5820 70 0 1 {name=l190 lab=PY2}
C {devices/lab_pin.sym} 5820 130 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 5820 100 0 1 {name=l192 lab=VSS}
T {taper about 3.5} 5860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=MPP3_2 W=26 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l193 lab=PY2}
C {devices/lab_pin.sym} 6220 30 0 1 {name=l194 lab=P2}
C {devices/lab_pin.sym} 6220 -30 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 6220 0 0 1 {name=l196 lab=VDD}
T {P/N 2.4, edges under 60 ps at ss} 6260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 100 0 0 {name=MNP3_2 W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6180 100 0 0 {name=l197 lab=PY2}
C {devices/lab_pin.sym} 6220 70 0 1 {name=l198 lab=P2}
C {devices/lab_pin.sym} 6220 130 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 6220 100 0 1 {name=l200 lab=VSS}
T {drives 8 ser4 inputs and route} 6260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 600 0 0 {name=MQA2 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l201 lab=CK270}
C {devices/lab_pin.sym} 4820 630 0 1 {name=l202 lab=QS2}
C {devices/lab_pin.sym} 4820 570 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 4820 600 0 1 {name=l204 lab=VDD}
T {series pair, rise matched to NAND fall} 4860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 700 0 0 {name=MQB2 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4780 700 0 0 {name=l205 lab=CK0}
C {devices/lab_pin.sym} 4820 730 0 1 {name=l206 lab=QN2}
C {devices/lab_pin.sym} 4820 670 0 1 {name=l207 lab=QS2}
C {devices/lab_pin.sym} 4820 700 0 1 {name=l208 lab=VDD}
T {series pair, rise matched to NAND fall} 4860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=MRA2 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l209 lab=CK270}
C {devices/lab_pin.sym} 4820 770 0 1 {name=l210 lab=QN2}
C {devices/lab_pin.sym} 4820 830 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 4820 800 0 1 {name=l212 lab=VSS}
T {NOR fall matched to NAND rise} 4860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 800 0 0 {name=MRB2 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5080 800 0 0 {name=l213 lab=CK0}
C {devices/lab_pin.sym} 5120 770 0 1 {name=l214 lab=QN2}
C {devices/lab_pin.sym} 5120 830 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 5120 800 0 1 {name=l216 lab=VSS}
T {NOR fall matched to NAND rise} 5160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 600 0 0 {name=MPQ1_2 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5380 600 0 0 {name=l217 lab=QN2}
C {devices/lab_pin.sym} 5420 630 0 1 {name=l218 lab=QX2}
C {devices/lab_pin.sym} 5420 570 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 5420 600 0 1 {name=l220 lab=VDD}
T {same chain as the P side} 5460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 700 0 0 {name=MNQ1_2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5380 700 0 0 {name=l221 lab=QN2}
C {devices/lab_pin.sym} 5420 670 0 1 {name=l222 lab=QX2}
C {devices/lab_pin.sym} 5420 730 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 5420 700 0 1 {name=l224 lab=VSS}
T {same chain as the P side} 5460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 600 0 0 {name=MPQ2_2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5780 600 0 0 {name=l225 lab=QX2}
C {devices/lab_pin.sym} 5820 630 0 1 {name=l226 lab=QY2}
C {devices/lab_pin.sym} 5820 570 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 5820 600 0 1 {name=l228 lab=VDD}
T {same chain as the P side} 5860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 700 0 0 {name=MNQ2_2 W=3.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5780 700 0 0 {name=l229 lab=QX2}
C {devices/lab_pin.sym} 5820 670 0 1 {name=l230 lab=QY2}
C {devices/lab_pin.sym} 5820 730 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 5820 700 0 1 {name=l232 lab=VSS}
T {same chain as the P side} 5860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 600 0 0 {name=MPQ3_2 W=26 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6180 600 0 0 {name=l233 lab=QY2}
C {devices/lab_pin.sym} 6220 630 0 1 {name=l234 lab=PB2}
C {devices/lab_pin.sym} 6220 570 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 6220 600 0 1 {name=l236 lab=VDD}
T {same chain as the P side} 6260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 700 0 0 {name=MNQ3_2 W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6180 700 0 0 {name=l237 lab=QY2}
C {devices/lab_pin.sym} 6220 670 0 1 {name=l238 lab=PB2}
C {devices/lab_pin.sym} 6220 730 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 6220 700 0 1 {name=l240 lab=VSS}
T {same chain as the P side} 6260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MPA3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l241 lab=CK270}
C {devices/lab_pin.sym} 7020 30 0 1 {name=l242 lab=PN3}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 7020 0 0 1 {name=l244 lab=VDD}
T {NAND rise matched to NOR fall} 7060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 0 0 0 {name=MPB3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7280 0 0 0 {name=l245 lab=CK180}
C {devices/lab_pin.sym} 7320 30 0 1 {name=l246 lab=PN3}
C {devices/lab_pin.sym} 7320 -30 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 7320 0 0 1 {name=l248 lab=VDD}
T {NAND rise matched to NOR fall} 7360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 100 0 0 {name=MNA3 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6980 100 0 0 {name=l249 lab=CK270}
C {devices/lab_pin.sym} 7020 70 0 1 {name=l250 lab=PN3}
C {devices/lab_pin.sym} 7020 130 0 1 {name=l251 lab=PS3}
C {devices/lab_pin.sym} 7020 100 0 1 {name=l252 lab=VSS}
T {series pair, fall matched} 7060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 200 0 0 {name=MNB3 W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6980 200 0 0 {name=l253 lab=CK180}
C {devices/lab_pin.sym} 7020 170 0 1 {name=l254 lab=PS3}
C {devices/lab_pin.sym} 7020 230 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 7020 200 0 1 {name=l256 lab=VSS}
T {series pair, fall matched} 7060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 0 0 0 {name=MPP1_3 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7580 0 0 0 {name=l257 lab=PN3}
C {devices/lab_pin.sym} 7620 30 0 1 {name=l258 lab=PX3}
C {devices/lab_pin.sym} 7620 -30 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 7620 0 0 1 {name=l260 lab=VDD}
T {P/N 2.4 balances the chain} 7660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 100 0 0 {name=MNP1_3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7580 100 0 0 {name=l261 lab=PN3}
C {devices/lab_pin.sym} 7620 70 0 1 {name=l262 lab=PX3}
C {devices/lab_pin.sym} 7620 130 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 7620 100 0 1 {name=l264 lab=VSS}
T {first taper step} 7660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 0 0 0 {name=MPP2_3 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l265 lab=PX3}
C {devices/lab_pin.sym} 8020 30 0 1 {name=l266 lab=PY3}
C {devices/lab_pin.sym} 8020 -30 0 1 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 8020 0 0 1 {name=l268 lab=VDD}
T {P/N 2.2 balances the chain} 8060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 100 0 0 {name=MNP2_3 W=3.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7980 100 0 0 {name=l269 lab=PX3}
C {devices/lab_pin.sym} 8020 70 0 1 {name=l270 lab=PY3}
C {devices/lab_pin.sym} 8020 130 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 8020 100 0 1 {name=l272 lab=VSS}
T {taper about 3.5} 8060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 0 0 0 {name=MPP3_3 W=26 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8380 0 0 0 {name=l273 lab=PY3}
C {devices/lab_pin.sym} 8420 30 0 1 {name=l274 lab=P3}
C {devices/lab_pin.sym} 8420 -30 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 8420 0 0 1 {name=l276 lab=VDD}
T {P/N 2.4, edges under 60 ps at ss} 8460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 100 0 0 {name=MNP3_3 W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8380 100 0 0 {name=l277 lab=PY3}
C {devices/lab_pin.sym} 8420 70 0 1 {name=l278 lab=P3}
C {devices/lab_pin.sym} 8420 130 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 8420 100 0 1 {name=l280 lab=VSS}
T {drives 8 ser4 inputs and route} 8460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 600 0 0 {name=MQA3 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6980 600 0 0 {name=l281 lab=CK0}
C {devices/lab_pin.sym} 7020 630 0 1 {name=l282 lab=QS3}
C {devices/lab_pin.sym} 7020 570 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 7020 600 0 1 {name=l284 lab=VDD}
T {series pair, rise matched to NAND fall} 7060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 700 0 0 {name=MQB3 W=5.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6980 700 0 0 {name=l285 lab=CK90}
C {devices/lab_pin.sym} 7020 730 0 1 {name=l286 lab=QN3}
C {devices/lab_pin.sym} 7020 670 0 1 {name=l287 lab=QS3}
C {devices/lab_pin.sym} 7020 700 0 1 {name=l288 lab=VDD}
T {series pair, rise matched to NAND fall} 7060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 800 0 0 {name=MRA3 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6980 800 0 0 {name=l289 lab=CK0}
C {devices/lab_pin.sym} 7020 770 0 1 {name=l290 lab=QN3}
C {devices/lab_pin.sym} 7020 830 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 7020 800 0 1 {name=l292 lab=VSS}
T {NOR fall matched to NAND rise} 7060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7300 800 0 0 {name=MRB3 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7280 800 0 0 {name=l293 lab=CK90}
C {devices/lab_pin.sym} 7320 770 0 1 {name=l294 lab=QN3}
C {devices/lab_pin.sym} 7320 830 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 7320 800 0 1 {name=l296 lab=VSS}
T {NOR fall matched to NAND rise} 7360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 600 0 0 {name=MPQ1_3 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7580 600 0 0 {name=l297 lab=QN3}
C {devices/lab_pin.sym} 7620 630 0 1 {name=l298 lab=QX3}
C {devices/lab_pin.sym} 7620 570 0 1 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 7620 600 0 1 {name=l300 lab=VDD}
T {same chain as the P side} 7660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 700 0 0 {name=MNQ1_3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7580 700 0 0 {name=l301 lab=QN3}
C {devices/lab_pin.sym} 7620 670 0 1 {name=l302 lab=QX3}
C {devices/lab_pin.sym} 7620 730 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 7620 700 0 1 {name=l304 lab=VSS}
T {same chain as the P side} 7660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 600 0 0 {name=MPQ2_3 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7980 600 0 0 {name=l305 lab=QX3}
C {devices/lab_pin.sym} 8020 630 0 1 {name=l306 lab=QY3}
C {devices/lab_pin.sym} 8020 570 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 8020 600 0 1 {name=l308 lab=VDD}
T {same chain as the P side} 8060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 700 0 0 {name=MNQ2_3 W=3.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7980 700 0 0 {name=l309 lab=QX3}
C {devices/lab_pin.sym} 8020 670 0 1 {name=l310 lab=QY3}
C {devices/lab_pin.sym} 8020 730 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 8020 700 0 1 {name=l312 lab=VSS}
T {same chain as the P side} 8060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 600 0 0 {name=MPQ3_3 W=26 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8380 600 0 0 {name=l313 lab=QY3}
C {devices/lab_pin.sym} 8420 630 0 1 {name=l314 lab=PB3}
C {devices/lab_pin.sym} 8420 570 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 8420 600 0 1 {name=l316 lab=VDD}
T {same chain as the P side} 8460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 700 0 0 {name=MNQ3_3 W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8380 700 0 0 {name=l317 lab=QY3}
C {devices/lab_pin.sym} 8420 670 0 1 {name=l318 lab=PB3}
C {devices/lab_pin.sym} 8420 730 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 8420 700 0 1 {name=l320 lab=VSS}
T {same chain as the P side} 8460 690 0 0 0.2 0.2 {}
T {CK_(k+3) stands for NOT CK_(k+1) and CK_(k+1) OR CK_(k+2) for NOT P_k, because the phases are complementary.} 400 -300 0 0 0.2 0.2 {}
T {P and PB then pass through the same gate depth and their edges line up without a cross-coupled pair.} 400 -270 0 0 0.2 0.2 {}
