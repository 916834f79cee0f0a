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
area=11.05
perim=151.2
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l1 lab=PAD}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l2 lab=VSS}
T {84 islands of 0.45 x 0.45 um (7 x 12), 17.0 um2 and 151.2 um of
perimeter, 1.5 A at 10 mA/um. Islands carry twice the perimeter of
stripes for the same area, and this junction moves by +-18 % between
slow and fast, so it is held to the 150 um minimum.} 240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 -150 0 0 {name=D2
model=diode_pd2nw_05v5_esd
area=92.97
perim=1272.6
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l4 lab=PAD}
T {707 islands of 0.45 x 0.45 um (7 x 101), 143.2 um2 and 1272.6 um of
perimeter. Makes up the rest of the 200 fF, mostly on its sidewall,
which moves by only +-8 %. Keep D2 at 706 to 708 islands, because the pad
sits within 0.6 fF of both ends of 200 fF +-10 % at slow and fast.} 840 -160 0 0 0.2 0.2 {}
T {No MIM. It moves by +-13 % between the cap corners, more than D2,
so any MIM share would widen the pad's spread across the corners.
Both diodes use the kit's ESD models, which scale the area by 1.54
(so the drawn 17.0 and 143.2 um2 are entered as 11.05 and 92.97) and put
1.1 ohm in series. The plain models' picoohm series resistance stops
the transient once the diodes sit between a pad and a moving rail.} 0 -20 0 0 0.2 0.2 {}
