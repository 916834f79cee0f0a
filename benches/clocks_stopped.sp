clocks_stopped: static supply current of pulse_gen and eight ser4 with the phases stopped
* ------------------------------------------------------------------------------
* clocks_stopped.sp           static current with the phases stopped
* ------------------------------------------------------------------------------

.include build/xschem/clkbuf.spice
.include build/xschem/pulse_gen.spice
.include build/xschem/ser4.spice

.param vdd    = 1.8
.param tck    = 2n
.param tstart = 200p
.param tedge  = 60p
.param rsrc   = 100
.param thold  = 10m
.param tlow   = {tstart + 4*tck}
.param thigh  = {tlow + thold}
.param tend   = {thigh + thold}

* ------------------------------------------------------------------------------
* Supplies, one for each measured cell
* ------------------------------------------------------------------------------

vclk  vdd_clk  0 {vdd}
vpg   vdd_pg   0 {vdd}
vser0 vdd_ser0 0 {vdd}
vser1 vdd_ser1 0 {vdd}
vser2 vdd_ser2 0 {vdd}
vser3 vdd_ser3 0 {vdd}
vser4 vdd_ser4 0 {vdd}
vser5 vdd_ser5 0 {vdd}
vser6 vdd_ser6 0 {vdd}
vser7 vdd_ser7 0 {vdd}

* ------------------------------------------------------------------------------
* Phases: four periods running, then held low, then held high
* ------------------------------------------------------------------------------

* Phase k crosses mid-rail rising at tstart + k*tck/4 + n*tck. After its fourth
* fall it stays low, and at thigh + k*tck/4 it rises and stays high.
.subckt phase out delay=0
.param r0 = {tstart + delay - tedge/2}
vph src 0 pwl(0 0
+ {r0}           0 {r0+tedge}           {vdd} {r0+tck/2}         {vdd} {r0+tck/2+tedge}         0
+ {r0+tck}       0 {r0+tck+tedge}       {vdd} {r0+3*tck/2}       {vdd} {r0+3*tck/2+tedge}       0
+ {r0+2*tck}     0 {r0+2*tck+tedge}     {vdd} {r0+5*tck/2}       {vdd} {r0+5*tck/2+tedge}       0
+ {r0+3*tck}     0 {r0+3*tck+tedge}     {vdd} {r0+7*tck/2}       {vdd} {r0+7*tck/2+tedge}       0
+ {thigh+delay-tedge/2} 0 {thigh+delay+tedge/2} {vdd})
rsrc src out {rsrc}
.ends

xph0   in0   phase delay=0
xph90  in90  phase delay={tck/4}
xph180 in180 phase delay={tck/2}
xph270 in270 phase delay={3*tck/4}

* ------------------------------------------------------------------------------
* Clock buffers and their route
* ------------------------------------------------------------------------------

xcb0 in0   buf0   vdd_clk 0 clkbuf
xcb1 in90  buf90  vdd_clk 0 clkbuf
xcb2 in180 buf180 vdd_clk 0 clkbuf
xcb3 in270 buf270 vdd_clk 0 clkbuf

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

xpg ck0 ck90 ck180 ck270 pd0 pd1 pd2 pd3 pbd0 pbd1 pbd2 pbd3 vdd_pg 0 pulse_gen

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
* Eight ser4, each holding its own data
* ------------------------------------------------------------------------------

* Slots 0 to 3 hold the bits given. ser4 0 to 3 hold a lone 1 in each slot
* position and ser4 4 and 5 a lone 0 in slots 1 and 3, so every pass gate that
* conducts when the phases stop meets a slot of the other value. ser4 6 and 7
* hold uniform data, whose stack outputs have nothing to fight but can float.
.subckt ser4_held p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd b0=0 b1=0 b2=0 b3=0 level=1.8
vd0 dr0 0 {b0*level}
vd1 dr1 0 {b1*level}
vd2 dr2 0 {b2*level}
vd3 dr3 0 {b3*level}

* mux2_latch output stage and its route
rd0 dr0 d0 1.5k
rd1 dr1 d1 1.5k
rd2 dr2 d2 1.5k
rd3 dr3 d3 1.5k
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f

xser d0 d1 d2 d3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb vdd 0 ser4
cq  q  0 20f
cqb qb 0 20f
.ends

xs0 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_ser0 ser4_held b0=1 b1=0 b2=0 b3=0 level={vdd}
xs1 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_ser1 ser4_held b0=0 b1=1 b2=0 b3=0 level={vdd}
xs2 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_ser2 ser4_held b0=0 b1=0 b2=1 b3=0 level={vdd}
xs3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_ser3 ser4_held b0=0 b1=0 b2=0 b3=1 level={vdd}
xs4 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_ser4 ser4_held b0=1 b1=0 b2=1 b3=1 level={vdd}
xs5 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_ser5 ser4_held b0=1 b1=1 b2=1 b3=0 level={vdd}
xs6 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_ser6 ser4_held b0=0 b1=0 b2=0 b3=0 level={vdd}
xs7 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_ser7 ser4_held b0=1 b1=1 b2=1 b3=1 level={vdd}

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
* Each hold lasts 10 ms, so that a stack output left floating has leaked to its
* resting level before the current is read (about 10 ms at fast, 0 C).
tran 10p 20.01m 0 100u

* The phases must have run: slot 0's pulse and the lone 1 of ser4 0 appear at
* full swing before the stop.
let vtop = v(vdd_pg)[0]
let p0_max = 0
let q0_max = 0
meas tran p0_max max v(p0) from=0 to=8.2n
meas tran q0_max max v(xs0.q) from=0 to=8.2n
if p0_max < 0.8*vtop or q0_max < 0.8*vtop
  echo "error: the pulses or ser4 0's output did not run before the stop"
  quit 1
end

* Currents are averaged over the last millisecond of each hold, which ends at
* thigh and tend of the parameters above.
let low_from = 9.0000082m
let low_to = 10.0000082m
let high_from = 19.0000082m
let high_to = 20.0000082m

* A measure that fails keeps its placeholder of 1 A, which the check catches.
let i_pg_low = 1
let i_pg_high = 1
let i_ser0_low = 1
let i_ser0_high = 1
let i_ser1_low = 1
let i_ser1_high = 1
let i_ser2_low = 1
let i_ser2_high = 1
let i_ser3_low = 1
let i_ser3_high = 1
let i_ser4_low = 1
let i_ser4_high = 1
let i_ser5_low = 1
let i_ser5_high = 1
let i_ser6_low = 1
let i_ser6_high = 1
let i_ser7_low = 1
let i_ser7_high = 1

meas tran i_pg_low avg i(vpg) from=$&low_from to=$&low_to
meas tran i_pg_high avg i(vpg) from=$&high_from to=$&high_to
meas tran i_ser0_low avg i(vser0) from=$&low_from to=$&low_to
meas tran i_ser0_high avg i(vser0) from=$&high_from to=$&high_to
meas tran i_ser1_low avg i(vser1) from=$&low_from to=$&low_to
meas tran i_ser1_high avg i(vser1) from=$&high_from to=$&high_to
meas tran i_ser2_low avg i(vser2) from=$&low_from to=$&low_to
meas tran i_ser2_high avg i(vser2) from=$&high_from to=$&high_to
meas tran i_ser3_low avg i(vser3) from=$&low_from to=$&low_to
meas tran i_ser3_high avg i(vser3) from=$&high_from to=$&high_to
meas tran i_ser4_low avg i(vser4) from=$&low_from to=$&low_to
meas tran i_ser4_high avg i(vser4) from=$&high_from to=$&high_to
meas tran i_ser5_low avg i(vser5) from=$&low_from to=$&low_to
meas tran i_ser5_high avg i(vser5) from=$&high_from to=$&high_to
meas tran i_ser6_low avg i(vser6) from=$&low_from to=$&low_to
meas tran i_ser6_high avg i(vser6) from=$&high_from to=$&high_to
meas tran i_ser7_low avg i(vser7) from=$&low_from to=$&low_to
meas tran i_ser7_high avg i(vser7) from=$&high_from to=$&high_to

* Vectors are built by index: 0 to 7 the ser4, 8 pulse_gen, in amperes drawn.
let low = vector(9)
let high = vector(9)
let low[0] = -i_ser0_low
let high[0] = -i_ser0_high
let low[1] = -i_ser1_low
let high[1] = -i_ser1_high
let low[2] = -i_ser2_low
let high[2] = -i_ser2_high
let low[3] = -i_ser3_low
let high[3] = -i_ser3_high
let low[4] = -i_ser4_low
let high[4] = -i_ser4_high
let low[5] = -i_ser5_low
let high[5] = -i_ser5_high
let low[6] = -i_ser6_low
let high[6] = -i_ser6_high
let low[7] = -i_ser7_low
let high[7] = -i_ser7_high
let low[8] = -i_pg_low
let high[8] = -i_pg_high

if vecmax(abs(low)) > 0.5 or vecmax(abs(high)) > 0.5
  echo "error: a supply current was not measured"
  quit 1
end

let ser4_low = low[0]
let ser4_high = high[0]
let k = 0
while k < 8
  let ser4_low = max(ser4_low, low[k])
  let ser4_high = max(ser4_high, high[k])
  let k = k + 1
end

let a = i_ser0_low*(-1e6)
echo "ser4_0_low_ua = $&a"
let a = i_ser0_high*(-1e6)
echo "ser4_0_high_ua = $&a"
let a = i_ser1_low*(-1e6)
echo "ser4_1_low_ua = $&a"
let a = i_ser1_high*(-1e6)
echo "ser4_1_high_ua = $&a"
let a = i_ser2_low*(-1e6)
echo "ser4_2_low_ua = $&a"
let a = i_ser2_high*(-1e6)
echo "ser4_2_high_ua = $&a"
let a = i_ser3_low*(-1e6)
echo "ser4_3_low_ua = $&a"
let a = i_ser3_high*(-1e6)
echo "ser4_3_high_ua = $&a"
let a = i_ser4_low*(-1e6)
echo "ser4_4_low_ua = $&a"
let a = i_ser4_high*(-1e6)
echo "ser4_4_high_ua = $&a"
let a = i_ser5_low*(-1e6)
echo "ser4_5_low_ua = $&a"
let a = i_ser5_high*(-1e6)
echo "ser4_5_high_ua = $&a"
let a = i_ser6_low*(-1e6)
echo "ser4_6_low_ua = $&a"
let a = i_ser6_high*(-1e6)
echo "ser4_6_high_ua = $&a"
let a = i_ser7_low*(-1e6)
echo "ser4_7_low_ua = $&a"
let a = i_ser7_high*(-1e6)
echo "ser4_7_high_ua = $&a"
let a = ser4_low*1e6
echo "ser4_low_ua = $&a"
let a = ser4_high*1e6
echo "ser4_high_ua = $&a"
let a = low[8]*1e6
echo "pulse_gen_low_ua = $&a"
let a = high[8]*1e6
echo "pulse_gen_high_ua = $&a"
let a = max(ser4_low, ser4_high)*1e6
echo "ser4_static_ua = $&a"
let a = max(low[8], high[8])*1e6
echo "pulse_gen_static_ua = $&a"
quit 0
.endc

.end
