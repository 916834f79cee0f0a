aster-lane block run: slot starts, leg delays and edges
* ------------------------------------------------------------------------------
* timing.sp                   slot starts, leg delays and edges
* ------------------------------------------------------------------------------
* Run by benches/lane.py in its run folder, which holds the corner's
* header.spice and the leaf cells in cells.spice. Project files are found
* through the run folder's sourcepath.

.include header.spice
.include cells.spice
.include spice/segment.spice

.param ui     = 500p
.param cpad   = 240f
.param rdata  = 1.5k

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vmid    vmid 0 {vdd/2}
vdhi    dhi  0 {vdd}
vdlo    dlo  0 0

* ------------------------------------------------------------------------------
* Quarter-rate phases, 500 MHz, 50 ps edges through 50 ohm
* ------------------------------------------------------------------------------

vck0   ck0_s   0 pulse(0 {vdd} 0.00n 50p 50p 0.95n 2n)
vck90  ck90_s  0 pulse(0 {vdd} 0.50n 50p 50p 0.95n 2n)
vck180 ck180_s 0 pulse(0 {vdd} 1.00n 50p 50p 0.95n 2n)
vck270 ck270_s 0 pulse(0 {vdd} 1.50n 50p 50p 0.95n 2n)
rck0   ck0_s   ck0_in   50
rck90  ck90_s  ck90_in  50
rck180 ck180_s ck180_in 50
rck270 ck270_s ck270_in 50

* reset released 0.5 ns before the first CK180 rise
vrst  rst_s 0 pwl(0 0 0.40n 0 0.50n {vdd})
rrst  rst_s rst_n 1k

* ------------------------------------------------------------------------------
* Clock path and its loads, as in spice/tx_analog.spice
* ------------------------------------------------------------------------------

xcb0 ck0_in   ck0_b   vdd 0 clkbuf
xcb1 ck90_in  ck90_b  vdd 0 clkbuf
xcb2 ck180_in ck180_b vdd 0 clkbuf
xcb3 ck270_in ck270_b vdd 0 clkbuf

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

xpg ck0 ck90 ck180 ck270 p0_d p1_d p2_d p3_d pb0_d pb1_d pb2_d pb3_d vdd 0 pulse_gen

xdiv  rst_n ck0  ck180 ck250a_d ck250ab_d ck250b_d ck250bb_d clk250_d clk125_d vdd 0 div2
xdivd rst_n ck90 ck270 dum_a    dum_ab    dum_b    dum_bb    dum_250  dum_125  vdd 0 div2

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

cw_ckaa   ck250a_d  0 100f
rw_cka    ck250a_d  ck250a  100
cw_ckab   ck250a    0 100f
cw_ckaba  ck250ab_d 0 100f
rw_ckab   ck250ab_d ck250ab 100
cw_ckabb  ck250ab   0 100f
cw_ckba   ck250b_d  0 100f
rw_ckb    ck250b_d  ck250b  100
cw_ckbb   ck250b    0 100f
cw_ckbba  ck250bb_d 0 100f
rw_ckbb   ck250bb_d ck250bb 100
cw_ckbbb  ck250bb   0 100f

* The eight segments' local clocks and latch muxes hang at the far end as one
* eight-fold chain, exact for identical segments. The muxes hold static data
* and load the local nets with their drawn pins.
xclk ck250a ck250ab ck250b ck250bb la lab lb lbb vdd 0 segment_clocks copies=8
xmux0 dhi dlo la lab la lab y0_load vdd 0 mux2_latch m=8
xmux1 dhi dlo la lab la lab y1_load vdd 0 mux2_latch m=8
xmux2 dhi dlo la lab lb lbb y2_load vdd 0 mux2_latch m=8
xmux3 dhi dlo la lab lb lbb y3_load vdd 0 mux2_latch m=8

cw_c250a clk250_d 0 20f
rw_c250  clk250_d clk250 20
cw_c250b clk250   0 20f
cw_c125a clk125_d 0 20f
rw_c125  clk125_d clk125 20
cw_c125b clk125   0 20f

* logic clock inputs (estimate)
cl_clk250 clk250 0 20f
cl_clk125 clk125 0 20f

* ------------------------------------------------------------------------------
* Eight segments below the latch muxes
* ------------------------------------------------------------------------------

* Data is static, so Q follows the pulses alone. Each D input is fed through
* the mux2_latch output stage stand-in of benches/ser4_slots.sp. The ser4,
* predriver and leg wiring is that of spice/segment.spice. Each pad sees the
* rest of the DAC and the line as 127/w units to mid-rail, and the same share
* of 200 fF of pad and 40 fF of bus estimate.
.subckt leg_path d0 d1 d2 d3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd vss weight=32
rd0 d0 y0 {rdata}
rd1 d1 y1 {rdata}
rd2 d2 y2 {rdata}
rd3 d3 y3 {rdata}
cd0 y0 vss 20f
cd1 y1 vss 20f
cd2 y2 vss 20f
cd3 y3 vss 20f

xser y0 y1 y2 y3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb vdd vss ser4
cw_q  q  vss 3f
cw_qb qb vss 3f

xprep q  gp vdd vss predrv
xpren qb gn vdd vss predrv
cw_gp gp vss 8f
cw_gn gn vss 8f

xlegp gp txp vdd vss sst_leg weight={weight}
xlegn gn txn vdd vss sst_leg weight={weight}

rlp txp vmid {50*127/weight}
rln txn vmid {50*127/weight}
clp txp vss  {cpad*weight/127}
cln txn vss  {cpad*weight/127}
.ends leg_path

* slot pattern 1010 on B0 to B4 and T0, 0101 on T1, 1100 on T2
xw1  dhi dlo dhi dlo p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd 0 leg_path weight=1
xw2  dhi dlo dhi dlo p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd 0 leg_path weight=2
xw4  dhi dlo dhi dlo p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd 0 leg_path weight=4
xw8  dhi dlo dhi dlo p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd 0 leg_path weight=8
xw16 dhi dlo dhi dlo p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd 0 leg_path weight=16
xw32 dhi dlo dhi dlo p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd 0 leg_path weight=32
xt1  dlo dhi dlo dhi p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd 0 leg_path weight=32
xt2  dhi dhi dlo dlo p0 p1 p2 p3 pb0 pb1 pb2 pb3 vmid vdd 0 leg_path weight=32

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.options klu

.control
set num_threads=1
tran 10p 6.6n

let ui = 500p
let supply = v(vdd)[0]
let half = supply/2
let failed = 0

* Latency from a CLK250 rise at the tx_analog pin to the P0 rise that opens
* slot 0 of the word it launched. That word is captured by the CK250A rise at
* the latch pins about 3.5 ns later, which the search finds by starting 1.5 ns
* after the CLK250 rise, clear of the capture edge 0.5 ns before it. Stream 0
* then selects the new word at once, so the next P0 rise opens its first slot.
let clk_rise = -1
let capture = -1
let opening = -1
meas tran clk_rise when v(clk250)=$&half rise=1
let search = clk_rise + 1.5n
meas tran capture when v(la)=$&half rise=1 td=$&search
meas tran opening when v(p0)=$&half rise=1 td=$&capture
if (clk_rise < 0) | (capture < clk_rise) | (opening < capture)
  echo "error: no CLK250, capture and P0 sequence"
  quit 1
end
let latency_s = opening - clk_rise

* reference period from a P0 rise after 4 ns
let period = -1
meas tran period when v(p0)=$&half rise=1 td=4n
if period < 4n
  echo "error: no P0 rise after 4 ns"
  quit 1
end
let period_end = period + 4*ui

* Slot starts from the P0 rise at the ser4 inputs to the 50 % crossing of
* the T0 and T1 pads. Each slot rises on one pad pair and falls on the other,
* so the mean of the four holds two rising and two falling legs.
let k = 0
compose slot values 0 0 0 0
while k < 4
  let sum = 0
  foreach node xw32.txp xw32.txn xt1.txp xt1.txn
    let top = -1
    let bottom = -1
    meas tran top max v($node) from=$&period to=$&period_end
    meas tran bottom min v($node) from=$&period to=$&period_end
    let level = (top + bottom)/2
    let from = period + k*ui
    let crossing = -1
    meas tran crossing when v($node)=$&level cross=1 td=$&from
    let offset = crossing - from
    if (top - bottom < 0.1) | (crossing < 0) | (offset <= 0) | (offset >= ui)
      echo "error: slot $&k start not found at $node"
      let failed = 1
    end
    let sum = sum + crossing - period
  end
  let slot[k] = sum/4
  let k = k + 1
end

* legs of every weight in the reference period, Q rising at slot 0
let start = period - 100p
foreach w 1 2 4 8 16 32
  let q_rise = -1
  let q_fall = -1
  meas tran q_rise when v(xw{$w}.q)=$&half rise=1 td=$&start
  meas tran q_fall when v(xw{$w}.q)=$&half fall=1 td=$&q_rise
  if (q_rise < 0) | (q_fall < 0)
    echo "error: Q edges of weight $w not found"
    let failed = 1
  end

* inverter levels settled late in the slots
  let p_hi = -1
  let p_lo = -1
  let n_hi = -1
  let n_lo = -1
  let late_hi = q_rise + 0.9*ui
  let late_lo = q_fall + 0.9*ui
  meas tran p_hi find v(xw{$w}.xlegp.drv) at=$&late_hi
  meas tran n_lo find v(xw{$w}.xlegn.drv) at=$&late_hi
  meas tran p_lo find v(xw{$w}.xlegp.drv) at=$&late_lo
  meas tran n_hi find v(xw{$w}.xlegn.drv) at=$&late_lo
  if (p_hi - p_lo < 0.5*supply) | (n_hi - n_lo < 0.5*supply)
    echo "error: leg inverters of weight $w do not swing"
    let failed = 1
  end
  let p20 = p_lo + 0.2*(p_hi - p_lo)
  let p50 = p_lo + 0.5*(p_hi - p_lo)
  let p80 = p_lo + 0.8*(p_hi - p_lo)
  let n20 = n_lo + 0.2*(n_hi - n_lo)
  let n50 = n_lo + 0.5*(n_hi - n_lo)
  let n80 = n_lo + 0.8*(n_hi - n_lo)

  let p_rise20 = -1
  let p_rise50 = -1
  let p_rise80 = -1
  let p_fall80 = -1
  let p_fall50 = -1
  let p_fall20 = -1
  let n_fall80 = -1
  let n_fall50 = -1
  let n_fall20 = -1
  let n_rise20 = -1
  let n_rise50 = -1
  let n_rise80 = -1
  meas tran p_rise20 when v(xw{$w}.xlegp.drv)=$&p20 rise=1 td=$&q_rise
  meas tran p_rise50 when v(xw{$w}.xlegp.drv)=$&p50 rise=1 td=$&q_rise
  meas tran p_rise80 when v(xw{$w}.xlegp.drv)=$&p80 rise=1 td=$&q_rise
  meas tran p_fall80 when v(xw{$w}.xlegp.drv)=$&p80 fall=1 td=$&q_fall
  meas tran p_fall50 when v(xw{$w}.xlegp.drv)=$&p50 fall=1 td=$&q_fall
  meas tran p_fall20 when v(xw{$w}.xlegp.drv)=$&p20 fall=1 td=$&q_fall
  meas tran n_fall80 when v(xw{$w}.xlegn.drv)=$&n80 fall=1 td=$&q_rise
  meas tran n_fall50 when v(xw{$w}.xlegn.drv)=$&n50 fall=1 td=$&q_rise
  meas tran n_fall20 when v(xw{$w}.xlegn.drv)=$&n20 fall=1 td=$&q_rise
  meas tran n_rise20 when v(xw{$w}.xlegn.drv)=$&n20 rise=1 td=$&q_fall
  meas tran n_rise50 when v(xw{$w}.xlegn.drv)=$&n50 rise=1 td=$&q_fall
  meas tran n_rise80 when v(xw{$w}.xlegn.drv)=$&n80 rise=1 td=$&q_fall
  let found = vector(12)
  let found[0] = p_rise20
  let found[1] = p_rise50
  let found[2] = p_rise80
  let found[3] = p_fall80
  let found[4] = p_fall50
  let found[5] = p_fall20
  let found[6] = n_fall80
  let found[7] = n_fall50
  let found[8] = n_fall20
  let found[9] = n_rise20
  let found[10] = n_rise50
  let found[11] = n_rise80
  if vecmin(found) < 0
    echo "error: leg edges of weight $w not measured"
    let failed = 1
  end

* TXP rises after Q rises and TXN after Q falls, so both sides are averaged
  let rise_s = (p_rise50 - q_rise + n_rise50 - q_fall)/2
  let fall_s = (p_fall50 - q_fall + n_fall50 - q_rise)/2
  let edge_s = (p_rise80 - p_rise20 + p_fall20 - p_fall80 + n_rise80 - n_rise20 + n_fall20 - n_fall80)/4
  if (rise_s <= 0) | (fall_s <= 0) | (rise_s >= ui) | (fall_s >= ui) | (edge_s <= 0)
    echo "error: delays or edge of weight $w out of range"
    let failed = 1
  end

  if failed = 0
    echo "leg_delay_rise_s_$w = $&rise_s"
    echo "leg_delay_fall_s_$w = $&fall_s"
    echo "leg_edge_s_$w = $&edge_s"
  end
end

if failed = 1
  echo "error: timing block run failed"
  quit 1
end
let value = slot[0]
echo "slot_pad_s_0 = $&value"
let value = slot[1]
echo "slot_pad_s_1 = $&value"
let value = slot[2]
echo "slot_pad_s_2 = $&value"
let value = slot[3]
echo "slot_pad_s_3 = $&value"
echo "slot_latency_s = $&latency_s"
quit 0
.endc

.end
