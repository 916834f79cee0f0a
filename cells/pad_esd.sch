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
model=diode_pw2nd_05v5
area=33.3
perim=151.6
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l1 lab=PAD}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l2 lab=VSS}
T {4 stripes of 0.45 x 18.5 um, 151.6 um of perimeter, 1.5 A at 10 mA/um.
The kit's narrowest stripe, so that the junction adds only 37 fF.} 240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 500 -150 0 0 {name=D2
model=diode_pd2nw_05v5
area=33.3
perim=151.6
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l4 lab=PAD}
T {as D1, 30 fF. Kept under 60 um2, because a larger
pd2nw stalls ngspice on fast pad edges.} 540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=C1 model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l5 lab=PAD}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l6 lab=VSS}
T {cut from 8.8 um to 8.0 um, 133 fF, so that
the pad holds 200 fF at mid-rail at typical} 840 -160 0 0 0.2 0.2 {}
