v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {pad_esd.sch        pad secondary ESD and pad capacitance} 0 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -420 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 -350 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/diode.sym} 200 -150 0 0 {name=D1
model=diode_pw2nd_05v5_esd
area=21.62
perim=151.6
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l1 lab=PAD}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l2 lab=VSS}
T {4 stripes of 0.45 x 18.5 um, 151.6 um of perimeter, 1.5 A at 10 mA/um.
The kit's narrowest stripe and no more perimeter than needed,
because this junction moves by +-18 % between slow and fast.} 240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 -150 0 0 {name=D2
model=diode_pd2nw_05v5_esd
area=116.9
perim=818
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l4 lab=PAD}
T {20 stripes of 0.45 x 20 um, 818 um of perimeter. Makes up the rest
of the 200 fF, because this junction moves by only +-9 %.} 840 -160 0 0 0.2 0.2 {}
T {No MIM. It moves by +-13 % between the cap corners, more than D2,
so any MIM share would widen the pad's spread across the corners.
Both diodes use the kit's ESD models, which scale the area by 1.54
(so the drawn 33.3 and 180 um2 are entered as 21.62 and 116.9) and put
1.1 ohm in series. The plain models' picoohm series resistance stops
the transient once the diodes sit between a pad and a moving rail.} 0 -20 0 0 0.2 0.2 {}
