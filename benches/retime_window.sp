retime_window: one 250 MHz domain shifted against the slot pulses
* ------------------------------------------------------------------------------
* retime_window.sp            retiming window, one shifted 250 MHz domain
* ------------------------------------------------------------------------------
* Run by benches/retime_window.py in its run folder, which holds the corner's
* header.spice, the leaf cells with pad_esd's wiring at the corner in
* cells.spice, the kit's buffer in retime_cells.spice and the generated
* retime_steps.spice (the domain and its shift).

.include header.spice
.include cells.spice
.include spice/segment.spice
.include retime_cells.spice

* The generated file gives the stand-ins for pulse_gen's clock inputs on the
* domain's clkbufs (pg_ck0, pg_ck180) and for div2's on the pulse side
* (div_ck0, div_ck180), which the run checks against the real pins.

* ------------------------------------------------------------------------------
* Routes
* ------------------------------------------------------------------------------

* 1 mm of latch clock route, 0.2 fF/um and 0.1 ohm/um
.subckt route_1mm near far
c0 near 0 25f
r1 near n1 25
c1 n1   0  50f
r2 n1   n2 25
c2 n2   0  50f
r3 n2   n3 25
c3 n3   0  50f
r4 n3   far 25
c4 far  0  25f
.ends route_1mm

* ------------------------------------------------------------------------------
* One 250 MHz domain: clocks, divider, tree, SEG drivers, segment and pads
* ------------------------------------------------------------------------------

.subckt retime_domain ck0_src ck180_src rst_src
+ q0 q1 q2 q3 q4 q5 q6 q7
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp txn clk250 vdd

* phases through 50 ohm, reset through 1k
rck0   ck0_src   ck0_in   50
rck180 ck180_src ck180_in 50
rrst   rst_src   rst_n    1k

xcb0 ck0_in   ck0_b   vdd 0 clkbuf
xcb2 ck180_in ck180_b vdd 0 clkbuf

* clock route, 300 um each (wire estimate)
cw_ck0a   ck0_b   0 30f
rw_ck0    ck0_b   ck0   30
cw_ck0b   ck0     0 30f
cw_ck180a ck180_b 0 30f
rw_ck180  ck180_b ck180 30
cw_ck180b ck180   0 30f

* pulse_gen's clock inputs, which this domain's copy of the phases would
* also drive in the lane
cpg_ck0   ck0   0 {pg_ck0}
cpg_ck180 ck180 0 {pg_ck180}

vpin_div0   ck0   ck0_dv   0
vpin_div180 ck180 ck180_dv 0
xdiv rst_n ck0_dv ck180_dv ga_d gab_d gb_d gbb_d clk250_d clk125_d vdd 0 div2

* global lines, all eight taps at the far end
xrga  ga_d  ga  route_1mm
xrgab gab_d gab route_1mm
xrgb  gb_d  gb  route_1mm
xrgbb gbb_d gbb route_1mm

* The other seven segments' local clocks and latch mux pins. This segment's
* own local clocks are inside its segment instance.
xoclk ga gab gb gbb oa oab ob obb vdd 0 segment_clocks copies=7
xomux0 0 0 oa oab oa oab oy0 vdd 0 mux2_latch m=7
xomux1 0 0 oa oab oa oab oy1 vdd 0 mux2_latch m=7
xomux2 0 0 oa oab ob obb oy2 vdd 0 mux2_latch m=7
xomux3 0 0 oa oab ob obb oy3 vdd 0 mux2_latch m=7
cw_oy0 oy0 0 42f
cw_oy1 oy1 0 42f
cw_oy2 oy2 0 42f
cw_oy3 oy3 0 42f

* logic clocks to the pins, 200 um each (wire estimate), and their logic inputs
cw_c250a clk250_d 0 20f
rw_c250  clk250_d clk250 20
cw_c250b clk250   0 20f
cw_c125a clk125_d 0 20f
rw_c125  clk125_d clk125 20
cw_c125b clk125   0 20f
cl_clk250 clk250 0 20f
cl_clk125 clk125 0 20f

* SEG drivers and 20 fF of route per bit
xq0 q0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xq1 q1 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2
xq2 q2 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_2
xq3 q3 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_2
xq4 q4 0 0 vdd vdd s4 sky130_fd_sc_hd__buf_2
xq5 q5 0 0 vdd vdd s5 sky130_fd_sc_hd__buf_2
xq6 q6 0 0 vdd vdd s6 sky130_fd_sc_hd__buf_2
xq7 q7 0 0 vdd vdd s7 sky130_fd_sc_hd__buf_2
cw_s0 s0 0 20f
cw_s1 s1 0 20f
cw_s2 s2 0 20f
cw_s3 s3 0 20f
cw_s4 s4 0 20f
cw_s5 s5 0 20f
cw_s6 s6 0 20f
cw_s7 s7 0 20f

xseg s0 s1 s2 s3 s4 s5 s6 s7 ga gab gb gbb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp_t0 txn_t0 vdd 0 segment weight=32

* Legs of the other seven segments, held at code 48 on both pads so that the
* pair's difference is this segment alone. Legs of one drive level are joined
* into one instance of their summed weight.
xlegp_up   0   txp_up   vdd 0 sst_leg weight=32
xlegp_up2  0   txp_up2  vdd 0 sst_leg weight=16
xlegp_dn   vdd txp_dn   vdd 0 sst_leg weight=32
xlegp_dn2  vdd txp_dn2  vdd 0 sst_leg weight=15
xlegn_up   0   txn_up   vdd 0 sst_leg weight=32
xlegn_up2  0   txn_up2  vdd 0 sst_leg weight=16
xlegn_dn   vdd txn_dn   vdd 0 sst_leg weight=32
xlegn_dn2  vdd txn_dn2  vdd 0 sst_leg weight=15

* leg outputs to the pads, 60 um of wide bus each (wire estimate)
rw_txp_t0  txp_t0  txp 0.5
rw_txp_up  txp_up  txp 0.5
rw_txp_up2 txp_up2 txp {0.5/2}
rw_txp_dn  txp_dn  txp 0.5
rw_txp_dn2 txp_dn2 txp {0.5/4}
rw_txn_t0  txn_t0  txn 0.5
rw_txn_up  txn_up  txn 0.5
rw_txn_up2 txn_up2 txn {0.5/2}
rw_txn_dn  txn_dn  txn 0.5
rw_txn_dn2 txn_dn2 txn {0.5/4}
cw_txp txp 0 40f
cw_txn txn 0 40f

xpadp txp vdd 0 pad_esd
xpadn txn vdd 0 pad_esd
rterm txp txn 100
.ends retime_domain

* ------------------------------------------------------------------------------
* Supply and quarter-rate phases, 500 MHz, 50 ps edges through 50 ohm
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* The generated file gives the phases' first mid-rail time, tphase.
vck0   ck0_s   0 pulse(0 {vdd} {tphase-25p}      50p 50p 0.95n 2n)
vck90  ck90_s  0 pulse(0 {vdd} {tphase+0.5n-25p} 50p 50p 0.95n 2n)
vck180 ck180_s 0 pulse(0 {vdd} {tphase+1.0n-25p} 50p 50p 0.95n 2n)
vck270 ck270_s 0 pulse(0 {vdd} {tphase+1.5n-25p} 50p 50p 0.95n 2n)
rck0   ck0_s   ck0_in   50
rck90  ck90_s  ck90_in  50
rck180 ck180_s ck180_in 50
rck270 ck270_s ck270_in 50

* ------------------------------------------------------------------------------
* Clock buffers, pulse generator and the dividers on its phases
* ------------------------------------------------------------------------------

xcb0 ck0_in   ck0_b   vdd 0 clkbuf
xcb1 ck90_in  ck90_b  vdd 0 clkbuf
xcb2 ck180_in ck180_b vdd 0 clkbuf
xcb3 ck270_in ck270_b vdd 0 clkbuf

* clock route, 300 um each (wire estimate)
cw_ck0a   ck0_b   0 30f
rw_ck0    ck0_b   ck0   30
cw_ck0b   ck0     0 30f
cw_ck90a  ck90_b  0 30f
rw_ck90   ck90_b  ck90  30
cw_ck90b  ck90    0 30f
cw_ck180a ck180_b 0 30f
rw_ck180  ck180_b ck180 30
cw_ck180b ck180   0 30f
cw_ck270a ck270_b 0 30f
rw_ck270  ck270_b ck270 30
cw_ck270b ck270   0 30f

* current sensors at pulse_gen's CK0 and CK180 pins
vpin_ck0   ck0   ck0_pg   0
vpin_ck180 ck180 ck180_pg 0

xpg ck0_pg ck90 ck180_pg ck270 p0_d p1_d p2_d p3_d pb0_d pb1_d pb2_d pb3_d vdd 0 pulse_gen

* The lane's divider and its dummy load these phases in tx_analog. Their
* clock inputs are stood in by capacitors, checked against the domain's own
* divider pins.
cdiv_ck0   ck0   0 {div_ck0}
cdiv_ck90  ck90  0 {div_ck0}
cdiv_ck180 ck180 0 {div_ck180}
cdiv_ck270 ck270 0 {div_ck180}

* pulse route to eight segments, 250 um each (wire estimate)
cw_p0a  p0_d  0 25f
rw_p0   p0_d  p0  25
cw_p0b  p0    0 25f
cw_p1a  p1_d  0 25f
rw_p1   p1_d  p1  25
cw_p1b  p1    0 25f
cw_p2a  p2_d  0 25f
rw_p2   p2_d  p2  25
cw_p2b  p2    0 25f
cw_p3a  p3_d  0 25f
rw_p3   p3_d  p3  25
cw_p3b  p3    0 25f
cw_pb0a pb0_d 0 25f
rw_pb0  pb0_d pb0 25
cw_pb0b pb0   0 25f
cw_pb1a pb1_d 0 25f
rw_pb1  pb1_d pb1 25
cw_pb1b pb1   0 25f
cw_pb2a pb2_d 0 25f
rw_pb2  pb2_d pb2 25
cw_pb2b pb2   0 25f
cw_pb3a pb3_d 0 25f
rw_pb3  pb3_d pb3 25
cw_pb3b pb3   0 25f

* ------------------------------------------------------------------------------
* Shifted domain and the other seven serialisers
* ------------------------------------------------------------------------------

.include retime_steps.spice

* The other seven segments' ser4 cells load the pulse lines as one instance of
* seven, their data inputs held.
xser7 0 vdd 0 vdd p0 p1 p2 p3 pb0 pb1 pb2 pb3 q7 qb7 vdd 0 ser4 m=7
cw_q7  q7  0 21f
cw_qb7 qb7 0 21f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options

* The phases start low, which selects no slot, so xq and xb of each ser4 are a
* latch held only by its keepers. The generated file steers each to one state.

.control
set num_threads=1

* A transient that stops early keeps its partial waveform, so the run is
* voided here before anything is written.
tran 10p $&tstop
if time[length(time)-1] < tstop - 1p
  echo "error: retime_window transient stopped early"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata retime_wave.txt all

* charge into pulse_gen's and the domain divider's clock pins over one
* settled rising half period of each phase
let supply_v = v(vdd)[0]
let pin_ck0_c = -1
let pin_ck180_c = -1
let pin_div0_c = -1
let pin_div180_c = -1
let pin_from = tphase + 20n - 0.2n
let pin_to = pin_from + 1n
meas tran pin_ck0_c integ i(vpin_ck0) from=$&pin_from to=$&pin_to
let pin_from = pin_from + shift
let pin_to = pin_to + shift
meas tran pin_div0_c integ i(v.xd0.vpin_div0) from=$&pin_from to=$&pin_to
let pin_from = tphase + 21n - 0.2n
let pin_to = pin_from + 1n
meas tran pin_ck180_c integ i(vpin_ck180) from=$&pin_from to=$&pin_to
let pin_from = pin_from + shift
let pin_to = pin_to + shift
meas tran pin_div180_c integ i(v.xd0.vpin_div180) from=$&pin_from to=$&pin_to
if pin_ck0_c <= 0 or pin_ck180_c <= 0 or pin_div0_c <= 0 or pin_div180_c <= 0
  echo "error: a clock pin charge was not measured"
  quit 1
end
let pin_ck0_ff = pin_ck0_c / supply_v * 1e15
let pin_ck180_ff = pin_ck180_c / supply_v * 1e15
let pin_div0_ff = pin_div0_c / supply_v * 1e15
let pin_div180_ff = pin_div180_c / supply_v * 1e15
echo "retime pins $&pin_ck0_ff $&pin_ck180_ff $&pin_div0_ff $&pin_div180_ff"
quit 0
.endc

.end
