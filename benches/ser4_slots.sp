ser4_slots: ser4 slot widths, output edges and Q/QB skew
* ------------------------------------------------------------------------------
* ser4_slots.sp               ser4 slot widths, edges and Q/QB skew
* ------------------------------------------------------------------------------

.include build/xschem/ser4.spice
.include build/xschem/predrv.spice
.include build/xschem/sst_leg.spice

.param vdd    = 1.8
.param t0     = 2n
.param ui     = 500p
.param tedge  = 60p
.param dedge  = 80p

* ------------------------------------------------------------------------------
* Supply and pulses
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* Each pulse crosses mid-rail exactly at t0 + k*ui, and its complement with it.
vp0  pr0  0 pulse(0 {vdd} {t0-tedge/2}        {tedge} {tedge} {ui-tedge} {4*ui})
vp1  pr1  0 pulse(0 {vdd} {t0+ui-tedge/2}     {tedge} {tedge} {ui-tedge} {4*ui})
vp2  pr2  0 pulse(0 {vdd} {t0+2*ui-tedge/2}   {tedge} {tedge} {ui-tedge} {4*ui})
vp3  pr3  0 pulse(0 {vdd} {t0+3*ui-tedge/2}   {tedge} {tedge} {ui-tedge} {4*ui})
vpb0 pbr0 0 pulse({vdd} 0 {t0-tedge/2}        {tedge} {tedge} {ui-tedge} {4*ui})
vpb1 pbr1 0 pulse({vdd} 0 {t0+ui-tedge/2}     {tedge} {tedge} {ui-tedge} {4*ui})
vpb2 pbr2 0 pulse({vdd} 0 {t0+2*ui-tedge/2}   {tedge} {tedge} {ui-tedge} {4*ui})
vpb3 pbr3 0 pulse({vdd} 0 {t0+3*ui-tedge/2}   {tedge} {tedge} {ui-tedge} {4*ui})

rp0  pr0  p0  200
rp1  pr1  p1  200
rp2  pr2  p2  200
rp3  pr3  p3  200
rpb0 pbr0 pb0 200
rpb1 pbr1 pb1 200
rpb2 pbr2 pb2 200
rpb3 pbr3 pb3 200

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------

* Frames of 4 UI from t0, one bit per slot: 0000 0000 1000 0100 0010 0001 0000
* 1111 0111 1011 1101 1110 1111 0101 1010 0000. Streams 0 and 1 change 1 UI
* before their frame starts, streams 2 and 3 1 UI after, as the mux2_latch
* cells deliver them.
.param f0 = {t0-ui-dedge/2}
.param f2 = {t0+ui-dedge/2}
.param fr = {4*ui}

vd0 dr0 0 pwl(0 0
+ {f0+2*fr} 0 {f0+2*fr+dedge} {vdd}   {f0+3*fr} {vdd} {f0+3*fr+dedge} 0
+ {f0+7*fr} 0 {f0+7*fr+dedge} {vdd}   {f0+8*fr} {vdd} {f0+8*fr+dedge} 0
+ {f0+9*fr} 0 {f0+9*fr+dedge} {vdd}   {f0+13*fr} {vdd} {f0+13*fr+dedge} 0
+ {f0+14*fr} 0 {f0+14*fr+dedge} {vdd} {f0+15*fr} {vdd} {f0+15*fr+dedge} 0)
vd1 dr1 0 pwl(0 0
+ {f0+3*fr} 0 {f0+3*fr+dedge} {vdd}   {f0+4*fr} {vdd} {f0+4*fr+dedge} 0
+ {f0+7*fr} 0 {f0+7*fr+dedge} {vdd}   {f0+9*fr} {vdd} {f0+9*fr+dedge} 0
+ {f0+10*fr} 0 {f0+10*fr+dedge} {vdd} {f0+14*fr} {vdd} {f0+14*fr+dedge} 0)
vd2 dr2 0 pwl(0 0
+ {f2+4*fr} 0 {f2+4*fr+dedge} {vdd}   {f2+5*fr} {vdd} {f2+5*fr+dedge} 0
+ {f2+7*fr} 0 {f2+7*fr+dedge} {vdd}   {f2+10*fr} {vdd} {f2+10*fr+dedge} 0
+ {f2+11*fr} 0 {f2+11*fr+dedge} {vdd} {f2+13*fr} {vdd} {f2+13*fr+dedge} 0
+ {f2+14*fr} 0 {f2+14*fr+dedge} {vdd} {f2+15*fr} {vdd} {f2+15*fr+dedge} 0)
vd3 dr3 0 pwl(0 0
+ {f2+5*fr} 0 {f2+5*fr+dedge} {vdd}   {f2+6*fr} {vdd} {f2+6*fr+dedge} 0
+ {f2+7*fr} 0 {f2+7*fr+dedge} {vdd}   {f2+11*fr} {vdd} {f2+11*fr+dedge} 0
+ {f2+12*fr} 0 {f2+12*fr+dedge} {vdd} {f2+14*fr} {vdd} {f2+14*fr+dedge} 0)

* mux2_latch output stage and its route
rd0 dr0 d0 1.5k
rd1 dr1 d1 1.5k
rd2 dr2 d2 1.5k
rd3 dr3 d3 1.5k
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f

* ------------------------------------------------------------------------------
* Cell and loads
* ------------------------------------------------------------------------------

xser d0 d1 d2 d3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb vdd 0 ser4

* Next stage as in segment 6: 20 um of route, the predriver and the 32-unit
* leg, whose pad node sees the rest of the 50 ohm DAC to mid-rail.
cwq   q   0      3f
cwqb  qb  0      3f
xprep q   gp     vdd 0 predrv
xpren qb  gn     vdd 0 predrv
cwgp  gp  0      8f
cwgn  gn  0      8f
xlegp gp  padp   vdd 0 sst_leg weight=32
xlegn gn  padn   vdd 0 sst_leg weight=32
vmid  vmid 0     {vdd/2}
rlp   padp vmid  {50*127/32}
rln   padn vmid  {50*127/32}
clp   padp 0     {200f*32/127}
cln   padn 0     {200f*32/127}

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 34n

let vtop = v(vdd)[0]
let vmid = vtop/2
let vlow = 0.2*vtop
let vhigh = 0.8*vtop
let fails = 0

* isolated one in slot k of frame 2+k
let k = 0
while k < 4
  let start = 2n + (2+k)*2n + k*500p - 200p
  let width = -1
  let qrise = -1
  let qfall = -1
  let qbfall = -1
  let qbrise = -1
  meas tran width trig v(q) val=$&vmid td=$&start rise=1 targ v(q) val=$&vmid td=$&start fall=1
  meas tran qrise when v(q)=$&vmid td=$&start rise=1
  meas tran qfall when v(q)=$&vmid td=$&start fall=1
  meas tran qbfall when v(qb)=$&vmid td=$&start fall=1
  meas tran qbrise when v(qb)=$&vmid td=$&start rise=1
  if width < 300p or width > 700p or qrise < 0 or qbfall < 0 or qfall < 0 or qbrise < 0
    echo "error: slot $&k pulse not found at Q or QB"
    let fails = fails + 1
  end
  if k = 0
    let w0 = width
    let sk0 = abs(qrise - qbfall)
    let sk1 = abs(qfall - qbrise)
  end
  if k = 1
    let w1 = width
    let sk2 = abs(qrise - qbfall)
    let sk3 = abs(qfall - qbrise)
  end
  if k = 2
    let w2 = width
    let sk4 = abs(qrise - qbfall)
    let sk5 = abs(qfall - qbrise)
  end
  if k = 3
    let w3 = width
    let sk6 = abs(qrise - qbfall)
    let sk7 = abs(qfall - qbrise)
  end
  let k = k + 1
end

* edges of the slot 0 pulse
let start = 6n - 200p
let tr20 = -1
let tr80 = -1
let tf80 = -1
let tf20 = -1
meas tran tr20 when v(q)=$&vlow td=$&start rise=1
meas tran tr80 when v(q)=$&vhigh td=$&start rise=1
meas tran tf80 when v(q)=$&vhigh td=$&start fall=1
meas tran tf20 when v(q)=$&vlow td=$&start fall=1
if tr20 < 0 or tr80 < 0 or tf80 < 0 or tf20 < 0
  echo "error: Q edges not found"
  let fails = fails + 1
end

* isolated zeros and the alternating frames must reach the rails
let start = 16n + 100p
let qmin = 0
let qmax = 0
meas tran qmin min v(q) from=$&start to=32n
meas tran qmax max v(q) from=$&start to=32n
if qmin > vlow or qmax < vhigh
  echo "error: Q misses a rail in the isolated-zero frames"
  let fails = fails + 1
end

if fails > 0
  echo "error: ser4_slots measured nothing"
  quit 1
end

let wmax = max(max(w0, w1), max(w2, w3))
let wmin = min(min(w0, w1), min(w2, w3))
let skew = max(max(max(sk0, sk1), max(sk2, sk3)), max(max(sk4, sk5), max(sk6, sk7)))
let w0 = w0*1e12
let w1 = w1*1e12
let w2 = w2*1e12
let w3 = w3*1e12
let spread = (wmax - wmin)*1e12
let skew = skew*1e12
let qrise = (tr80 - tr20)*1e12
let qfall = (tf20 - tf80)*1e12
echo "slot0_width_ps = $&w0"
echo "slot1_width_ps = $&w1"
echo "slot2_width_ps = $&w2"
echo "slot3_width_ps = $&w3"
echo "slot_spread_ps = $&spread"
echo "q_qb_skew_ps = $&skew"
echo "q_rise_ps = $&qrise"
echo "q_fall_ps = $&qfall"
quit 0
.endc

.end
