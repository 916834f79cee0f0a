pulse_width: slot pulse widths and P/PB skew at the ser4 inputs
* ------------------------------------------------------------------------------
* pulse_width.sp              slot pulse widths and P/PB skew
* ------------------------------------------------------------------------------

.include build/xschem/clkbuf.spice
.include build/xschem/pulse_gen.spice
.include build/xschem/ser4.spice

.param vdd    = 1.8
.param tck    = 2n
.param tstart = 200p
.param tedge  = 60p
.param rsrc   = 100

* ------------------------------------------------------------------------------
* Supply and phases
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* Each phase crosses mid-rail at tstart + k*tck/4 and is high for half a period.
vck0   src0   0 pulse(0 {vdd} {tstart-tedge/2}         {tedge} {tedge} {tck/2-tedge} {tck})
vck90  src90  0 pulse(0 {vdd} {tstart+tck/4-tedge/2}   {tedge} {tedge} {tck/2-tedge} {tck})
vck180 src180 0 pulse(0 {vdd} {tstart+tck/2-tedge/2}   {tedge} {tedge} {tck/2-tedge} {tck})
vck270 src270 0 pulse(0 {vdd} {tstart+3*tck/4-tedge/2} {tedge} {tedge} {tck/2-tedge} {tck})
rsrc0   src0   in0   {rsrc}
rsrc90  src90  in90  {rsrc}
rsrc180 src180 in180 {rsrc}
rsrc270 src270 in270 {rsrc}

* ------------------------------------------------------------------------------
* Clock buffers and their route
* ------------------------------------------------------------------------------

xcb0 in0   buf0   vdd 0 clkbuf
xcb1 in90  buf90  vdd 0 clkbuf
xcb2 in180 buf180 vdd 0 clkbuf
xcb3 in270 buf270 vdd 0 clkbuf

* route, 300 um each (wire estimate)
cw0a   buf0   0 30f
rw0    buf0   ck0   30
cw0b   ck0    0 30f
cw90a  buf90  0 30f
rw90   buf90  ck90  30
cw90b  ck90   0 30f
cw180a buf180 0 30f
rw180  buf180 ck180 30
cw180b ck180  0 30f
cw270a buf270 0 30f
rw270  buf270 ck270 30
cw270b ck270  0 30f

* One div2 clock input on every phase, the divider on CK0 and CK180 and its
* dummy on CK90 and CK270. div2 is not among this bench's cells, so its input
* is lumped. div2_start prints the cell's own (ck0_input_ff, ck180_input_ff).
.param div2_pins   = 1
.param div2_pin_ff = 7
cdiv0   ck0   0 {div2_pins*div2_pin_ff*1f}
cdiv90  ck90  0 {div2_pins*div2_pin_ff*1f}
cdiv180 ck180 0 {div2_pins*div2_pin_ff*1f}
cdiv270 ck270 0 {div2_pins*div2_pin_ff*1f}

* ------------------------------------------------------------------------------
* Pulse generator and route to the segments
* ------------------------------------------------------------------------------

xpg ck0 ck90 ck180 ck270 pd0 pd1 pd2 pd3 pbd0 pbd1 pbd2 pbd3 vdd 0 pulse_gen

* route, 250 um each (wire estimate)
cwp0a  pd0  0 25f
rwp0   pd0  p0  25
cwp0b  p0   0 25f
cwp1a  pd1  0 25f
rwp1   pd1  p1  25
cwp1b  p1   0 25f
cwp2a  pd2  0 25f
rwp2   pd2  p2  25
cwp2b  p2   0 25f
cwp3a  pd3  0 25f
rwp3   pd3  p3  25
cwp3b  p3   0 25f
cwpb0a pbd0 0 25f
rwpb0  pbd0 pb0 25
cwpb0b pb0  0 25f
cwpb1a pbd1 0 25f
rwpb1  pbd1 pb1 25
cwpb1b pb1  0 25f
cwpb2a pbd2 0 25f
rwpb2  pbd2 pb2 25
cwpb2b pb2  0 25f
cwpb3a pbd3 0 25f
rwpb3  pbd3 pb3 25
cwpb3b pb3  0 25f

* ------------------------------------------------------------------------------
* Eight ser4 loads
* ------------------------------------------------------------------------------

* Data alternates from slot to slot, so every Q and QB switches each UI.
.subckt ser4_load p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss
xser vdd vss vdd vss p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb vdd vss ser4
cq  q  vss 20f
cqb qb vss 20f
.ends
xs0 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 ser4_load
xs1 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 ser4_load
xs2 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 ser4_load
xs3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 ser4_load
xs4 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 ser4_load
xs5 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 ser4_load
xs6 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 ser4_load
xs7 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 ser4_load

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
* Without a step limit ngspice took up to 140 ps steps between edges
tran 1p 7n 0 2p

let vtop = v(vdd)[0]
let vmid = 0.5*vtop
let vlow = 0.2*vtop
let vhigh = 0.8*vtop

* Third period: slot k starts from the CK_k source edge at 4.2 ns + k*500 ps.
* A measure that fails keeps its 1 s placeholder, which the check catches.
let t_p0_rise = 1
let t_p0_fall = 1
let t_pb0_fall = 1
let t_pb0_rise = 1
let t_p1_rise = 1
let t_p1_fall = 1
let t_pb1_fall = 1
let t_pb1_rise = 1
let t_p2_rise = 1
let t_p2_fall = 1
let t_pb2_fall = 1
let t_pb2_rise = 1
let t_p3_rise = 1
let t_p3_fall = 1
let t_pb3_fall = 1
let t_pb3_rise = 1
meas tran t_p0_rise  when v(p0)=$&vmid  rise=1 td=4.2n
meas tran t_p0_fall  when v(p0)=$&vmid  fall=1 td=4.2n
meas tran t_pb0_fall when v(pb0)=$&vmid fall=1 td=4.2n
meas tran t_pb0_rise when v(pb0)=$&vmid rise=1 td=4.2n
meas tran t_p1_rise  when v(p1)=$&vmid  rise=1 td=4.7n
meas tran t_p1_fall  when v(p1)=$&vmid  fall=1 td=4.7n
meas tran t_pb1_fall when v(pb1)=$&vmid fall=1 td=4.7n
meas tran t_pb1_rise when v(pb1)=$&vmid rise=1 td=4.7n
meas tran t_p2_rise  when v(p2)=$&vmid  rise=1 td=5.2n
meas tran t_p2_fall  when v(p2)=$&vmid  fall=1 td=5.2n
meas tran t_pb2_fall when v(pb2)=$&vmid fall=1 td=5.2n
meas tran t_pb2_rise when v(pb2)=$&vmid rise=1 td=5.2n
meas tran t_p3_rise  when v(p3)=$&vmid  rise=1 td=5.7n
meas tran t_p3_fall  when v(p3)=$&vmid  fall=1 td=5.7n
meas tran t_pb3_fall when v(pb3)=$&vmid fall=1 td=5.7n
meas tran t_pb3_rise when v(pb3)=$&vmid rise=1 td=5.7n

* 20-80 % edges of slot 0, which stand for all four
let edge_p_rise = 1
let edge_p_fall = 1
let edge_pb_fall = 1
let edge_pb_rise = 1
meas tran edge_p_rise  trig v(p0)  val=$&vlow  rise=1 td=4.2n targ v(p0)  val=$&vhigh rise=1 td=4.2n
meas tran edge_p_fall  trig v(p0)  val=$&vhigh fall=1 td=4.2n targ v(p0)  val=$&vlow  fall=1 td=4.2n
meas tran edge_pb_fall trig v(pb0) val=$&vhigh fall=1 td=4.2n targ v(pb0) val=$&vlow  fall=1 td=4.2n
meas tran edge_pb_rise trig v(pb0) val=$&vlow  rise=1 td=4.2n targ v(pb0) val=$&vhigh rise=1 td=4.2n

* Vectors are built by index, because compose folds a negative entry into the
* one before it.
let slopes = vector(4)
let slopes[0] = edge_p_rise
let slopes[1] = edge_p_fall
let slopes[2] = edge_pb_fall
let slopes[3] = edge_pb_rise
let edges = vector(16)
let edges[0] = t_p0_rise
let edges[1] = t_p0_fall
let edges[2] = t_pb0_fall
let edges[3] = t_pb0_rise
let edges[4] = t_p1_rise
let edges[5] = t_p1_fall
let edges[6] = t_pb1_fall
let edges[7] = t_pb1_rise
let edges[8] = t_p2_rise
let edges[9] = t_p2_fall
let edges[10] = t_pb2_fall
let edges[11] = t_pb2_rise
let edges[12] = t_p3_rise
let edges[13] = t_p3_fall
let edges[14] = t_pb3_fall
let edges[15] = t_pb3_rise
if vecmax(edges) > 1u or vecmax(slopes) > 1u or vecmin(slopes) <= 0
  echo "error: a P or PB edge was not found in the measured period"
  quit 1
end

let width0 = t_p0_fall - t_p0_rise
let width1 = t_p1_fall - t_p1_rise
let width2 = t_p2_fall - t_p2_rise
let width3 = t_p3_fall - t_p3_rise
let widths = vector(4)
let widths[0] = width0
let widths[1] = width1
let widths[2] = width2
let widths[3] = width3
if vecmin(widths) < 300p or vecmax(widths) > 700p
  echo "error: a slot pulse is outside 300 to 700 ps"
  quit 1
end

* P/PB offset of every edge, rising P against falling PB and the reverse
let offset0 = t_pb0_fall - t_p0_rise
let offset1 = t_pb0_rise - t_p0_fall
let offset2 = t_pb1_fall - t_p1_rise
let offset3 = t_pb1_rise - t_p1_fall
let offset4 = t_pb2_fall - t_p2_rise
let offset5 = t_pb2_rise - t_p2_fall
let offset6 = t_pb3_fall - t_p3_rise
let offset7 = t_pb3_rise - t_p3_fall
let offsets = vector(8)
let offsets[0] = offset0
let offsets[1] = offset1
let offsets[2] = offset2
let offsets[3] = offset3
let offsets[4] = offset4
let offsets[5] = offset5
let offsets[6] = offset6
let offsets[7] = offset7
let skew = vecmax(abs(offsets))

let width0_ps = width0*1e12
let width1_ps = width1*1e12
let width2_ps = width2*1e12
let width3_ps = width3*1e12
let spread_ps = (vecmax(widths) - vecmin(widths))*1e12
let skew_ps   = skew*1e12
let edge_ps   = vecmax(slopes)*1e12
echo "p0_width_ps = $&width0_ps"
echo "p1_width_ps = $&width1_ps"
echo "p2_width_ps = $&width2_ps"
echo "p3_width_ps = $&width3_ps"
echo "pulse_spread_ps = $&spread_ps"
echo "pb_skew_ps = $&skew_ps"
echo "pulse_edge_ps = $&edge_ps"
quit 0
.endc

.end
