clkbuf_edge: clkbuf edges and delays into its real load
* ------------------------------------------------------------------------------
* clkbuf_edge.sp              clkbuf edges and delays, real load
* ------------------------------------------------------------------------------

.include build/xschem/clkbuf.spice
.include build/xschem/pulse_gen.spice
.include build/xschem/div2.spice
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

* xcb0 is measured; the other three drive the rest of pulse_gen as in the lane.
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

* the lane's divider and its dummy, one clock input on every phase
xdiv  vdd ck0  ck180 div_a  div_ab  div_b  div_bb  div_250  div_125  vdd 0 div2
xdivd vdd ck90 ck270 dum_a  dum_ab  dum_b  dum_bb  dum_250  dum_125  vdd 0 div2

* ------------------------------------------------------------------------------
* Pulse generator and its line loads
* ------------------------------------------------------------------------------

xpg ck0 ck90 ck180 ck270 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd 0 pulse_gen

* route 25 fF + 25 ohm + 25 fF, then the drawn ser4 of the eight segments
.subckt pulse_line drive far
cwa drive 0 25f
rw  drive far 25
cwb far   0 25f
.ends
xlp0  p0  p0_far  pulse_line
xlp1  p1  p1_far  pulse_line
xlp2  p2  p2_far  pulse_line
xlp3  p3  p3_far  pulse_line
xlpb0 pb0 pb0_far pulse_line
xlpb1 pb1 pb1_far pulse_line
xlpb2 pb2 pb2_far pulse_line
xlpb3 pb3 pb3_far pulse_line

xser vdd 0 vdd 0 p0_far p1_far p2_far p3_far pb0_far pb1_far pb2_far pb3_far q qb vdd 0 ser4 m=8
cq  q  0 24f
cqb qb 0 24f

* the phases start low and select no slot, so each ser4 latch starts steered
.nodeset v(xser.xq)=0 v(xser.xb)=1.8

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 6.5n

let vtop  = v(vdd)[0]
let vlow  = 0.2*vtop
let vmid  = 0.5*vtop
let vhigh = 0.8*vtop

* Edges of the third period, at the pulse_gen pin. A measure that fails keeps
* the 1 s placeholder, which the check below catches.
let edge_rise  = 1
let edge_fall  = 1
let delay_rise = 1
let delay_fall = 1
meas tran edge_rise  trig v(ck0) val=$&vlow  rise=1 td=4n targ v(ck0) val=$&vhigh rise=1 td=4n
meas tran edge_fall  trig v(ck0) val=$&vhigh fall=1 td=4n targ v(ck0) val=$&vlow  fall=1 td=4n
meas tran delay_rise trig v(in0) val=$&vmid  rise=1 td=4n targ v(ck0) val=$&vmid  rise=1 td=4n
meas tran delay_fall trig v(in0) val=$&vmid  fall=1 td=4n targ v(ck0) val=$&vmid  fall=1 td=4n

if edge_rise > 1u or edge_fall > 1u or delay_rise > 1u or delay_fall > 1u or edge_rise <= 0 or edge_fall <= 0 or delay_rise <= 0 or delay_fall <= 0
  echo "error: clkbuf edge or delay not found"
  quit 1
end

let rise_ps       = edge_rise*1e12
let fall_ps       = edge_fall*1e12
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
echo "clkbuf_rise_ps = $&rise_ps"
echo "clkbuf_fall_ps = $&fall_ps"
echo "clkbuf_delay_rise_ps = $&delay_rise_ps"
echo "clkbuf_delay_fall_ps = $&delay_fall_ps"
quit 0
.endc

.end
