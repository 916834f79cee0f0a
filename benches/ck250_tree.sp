ck250_tree: 250 MHz latch clocks from div2 to the pins of the eight segments
* ------------------------------------------------------------------------------
* ck250_tree.sp               250 MHz tree, div2 to the latch pins
* ------------------------------------------------------------------------------

.include spice/segment.spice

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The eight segments' local clocks sit on vtree and div2 on vdiv, so that each
* draws its own current. Everything else is on vmain.
vmain vdd      0 {vdd}
vdiv  div_vdd  0 {vdd}
vtree tree_vdd 0 {vdd}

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
vrst rst_s 0 pwl(0 0 0.40n 0 0.50n {vdd})
rrst rst_s rst_n 1k

* ------------------------------------------------------------------------------
* Clock buffers, pulse generator and dividers, wired as in tx_analog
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

xpg ck0 ck90 ck180 ck270 p0_d p1_d p2_d p3_d pb0_d pb1_d pb2_d pb3_d vdd 0 pulse_gen

xdiv  rst_n ck0  ck180 ck250a_d ck250ab_d ck250b_d ck250bb_d clk250_d clk125_d div_vdd 0 div2
xdivd rst_n ck90 ck270 dum_a    dum_ab    dum_b    dum_bb    dum_250  dum_125  vdd     0 div2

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

* capture and select clock route, 1 mm each (wire estimate)
cw_ckaa  ck250a_d  0 100f
rw_cka   ck250a_d  ck250a  100
cw_ckab  ck250a    0 100f
cw_ckaba ck250ab_d 0 100f
rw_ckab  ck250ab_d ck250ab 100
cw_ckabb ck250ab   0 100f
cw_ckba  ck250b_d  0 100f
rw_ckb   ck250b_d  ck250b  100
cw_ckbb  ck250b    0 100f
cw_ckbba ck250bb_d 0 100f
rw_ckbb  ck250bb_d ck250bb 100
cw_ckbbb ck250bb   0 100f

* logic clocks to the pins, 200 um each (wire estimate), and their logic inputs
cw_c250a  clk250_d 0 20f
rw_c250   clk250_d clk250 20
cw_c250b  clk250   0 20f
cw_c125a  clk125_d 0 20f
rw_c125   clk125_d clk125 20
cw_c125b  clk125   0 20f
cl_clk250 clk250   0 20f
cl_clk125 clk125   0 20f

* ------------------------------------------------------------------------------
* Latch data
* ------------------------------------------------------------------------------

* A changes every capture cycle and B every second one, 2.3 ns before the
* capture edge. Over four cycles each Y then rises and falls once on each
* select edge.
vda da_s 0 pulse(0 {vdd} 0 80p 80p 3.92n 8n)
vdb db_s 0 pulse(0 {vdd} 0 80p 80p 7.92n 16n)
rda  da_s da  1k
rdb  db_s db  1k
rrda da_s rda {1k/7}
rrdb db_s rdb {1k/7}
cw_da  da  0 20f
cw_db  db  0 20f
cw_rda rda 0 140f
cw_rdb rdb 0 140f

* ------------------------------------------------------------------------------
* Segments
* ------------------------------------------------------------------------------

* All eight segments hang at the far end of the lines, the slowest place. The
* measured one holds its own muxes and ser4. The other seven share one chain
* of seven-fold cells, which is exact for identical cells with identical data.
xclk ck250a ck250ab ck250b ck250bb la lab lb lbb tree_vdd 0 segment_clocks

xmux0 da db la lab la lab y0 vdd 0 mux2_latch
xmux1 da db la lab la lab y1 vdd 0 mux2_latch
xmux2 da db la lab lb lbb y2 vdd 0 mux2_latch
xmux3 da db la lab lb lbb y3 vdd 0 mux2_latch
cw_y0 y0 0 6f
cw_y1 y1 0 6f
cw_y2 y2 0 6f
cw_y3 y3 0 6f

xser y0 y1 y2 y3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb vdd 0 ser4
cw_q  q  0 3f
cw_qb qb 0 3f

xrclk ck250a ck250ab ck250b ck250bb rla rlab rlb rlbb tree_vdd 0 segment_clocks copies=7

xrmux0 rda rdb rla rlab rla rlab ry0 vdd 0 mux2_latch m=7
xrmux1 rda rdb rla rlab rla rlab ry1 vdd 0 mux2_latch m=7
xrmux2 rda rdb rla rlab rlb rlbb ry2 vdd 0 mux2_latch m=7
xrmux3 rda rdb rla rlab rlb rlbb ry3 vdd 0 mux2_latch m=7
cw_ry0 ry0 0 42f
cw_ry1 ry1 0 42f
cw_ry2 ry2 0 42f
cw_ry3 ry3 0 42f

xrser ry0 ry1 ry2 ry3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 rq rqb vdd 0 ser4 m=7
cw_rq  rq  0 21f
cw_rqb rqb 0 21f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.nodeset v(xser.xq)=0 v(xser.xb)=1.8 v(xrser.xq)=0 v(xrser.xb)=1.8

.control
set num_threads=1
tran 2p 42n

* every measure starts from a sentinel, so a failed one is caught
let unset = -1
let supply_v = unset
let release_s = unset
let a_rise_s = unset
let ck180_edge_s = unset
let a_fall_s = unset
let ab_fall_s = unset
let ab_rise_s = unset
let b_rise_s = unset
let b_fall_s = unset
let bb_fall_s = unset
let bb_rise_s = unset
let tap_a_s = unset
let tap_b_s = unset
let a_edge_s = unset
let a_fall_edge_s = unset
let b_edge_s = unset
let b_fall_edge_s = unset

* supply charge is negative, so its sentinel is positive
let tree_charge_c = 1
let div_charge_c = 1

meas tran supply_v find v(vdd) at=1n
let half = supply_v / 2
let low = supply_v * 0.2
let high = supply_v * 0.8
meas tran release_s when v(rst_n)=half rise=1

* local nets held through reset
let hold_worst = 0
let hold_failed = 0
let hold_to = release_s - 0.05n
foreach node la lb rla rlb
  let hold_v = unset
  meas tran hold_v max v($node) from=0.05n to=$&hold_to
  if hold_v < 0
    let hold_failed = hold_failed + 1
  end
  if hold_v > hold_worst
    let hold_worst = hold_v
  end
end
foreach node lab lbb rlab rlbb
  let hold_v = unset
  meas tran hold_v min v($node) from=0.05n to=$&hold_to
  if hold_v < 0
    let hold_failed = hold_failed + 1
  end
  if supply_v - hold_v > hold_worst
    let hold_worst = supply_v - hold_v
  end
end

* settled cycle at the far pins
meas tran a_rise_s when v(la)=half rise=1 td=24n
let ck180_from = a_rise_s - 2n
meas tran ck180_edge_s when v(ck180)=half rise=1 td=$&ck180_from
let tap_from = a_rise_s - 1n
meas tran tap_a_s when v(ck250a)=half rise=1 td=$&tap_from

* P0 after CK250A at div2's pin, where mux2_window places the ser4 reads
let div_a_s = unset
let p0_open_s = unset
meas tran div_a_s when v(ck250a_d)=half rise=1 td=$&tap_from
meas tran p0_open_s when v(p0)=half rise=1 td=$&div_a_s
meas tran ab_fall_s when v(lab)=half fall=1 td=$&tap_from
meas tran a_fall_s when v(la)=half fall=1 td=$&a_rise_s
meas tran ab_rise_s when v(lab)=half rise=1 td=$&a_rise_s
meas tran b_rise_s when v(lb)=half rise=1 td=$&a_rise_s
let tap_b_from = b_rise_s - 1n
meas tran tap_b_s when v(ck250b)=half rise=1 td=$&tap_b_from
meas tran bb_fall_s when v(lbb)=half fall=1 td=$&tap_b_from
meas tran b_fall_s when v(lb)=half fall=1 td=$&b_rise_s
meas tran bb_rise_s when v(lbb)=half rise=1 td=$&b_rise_s

* 20-80 % edges at the far pins
let edge_from = a_rise_s - 0.5n
meas tran a_edge_s trig v(la) val=$&low rise=1 td=$&edge_from targ v(la) val=$&high rise=1 td=$&edge_from
meas tran a_fall_edge_s trig v(la) val=$&high fall=1 td=$&a_rise_s targ v(la) val=$&low fall=1 td=$&a_rise_s
meas tran b_edge_s trig v(lb) val=$&low rise=1 td=$&a_rise_s targ v(lb) val=$&high rise=1 td=$&a_rise_s
meas tran b_fall_edge_s trig v(lb) val=$&high fall=1 td=$&b_rise_s targ v(lb) val=$&low fall=1 td=$&b_rise_s

* supply charge over two 250 MHz cycles
let charge_to = ck180_edge_s + 8n
meas tran tree_charge_c integ i(vtree) from=$&ck180_edge_s to=$&charge_to
meas tran div_charge_c integ i(vdiv) from=$&ck180_edge_s to=$&charge_to

* Every Y change from 24 to 40 ns, taken after the P0 rise before it. Streams
* 0 and 1 may change 1.0 to 2.0 ns after P0 and streams 2 and 3 0 to 1.0 ns.
let y01_early = 10
let y01_late = -10
let y23_early = 10
let y23_late = -10
let y_changes = 0
let y_failed = 0
let stream = 0
foreach node y0 y1 y2 y3
  let stream = stream + 1
  let k = 1
  while k le 4
    let y_s = unset
    let p0_s = unset
    meas tran y_s when v($node)=half cross=$&k td=24n
    if y_s < 0
      let y_failed = y_failed + 1
    else
      let p0_from = y_s - 2n
      meas tran p0_s when v(p0)=half rise=1 td=$&p0_from
      if p0_s < 0 or p0_s > y_s
        let y_failed = y_failed + 1
      else
        let phase_ns = (y_s - p0_s) * 1e9
        let y_changes = y_changes + 1
        if stream le 2
          if phase_ns < y01_early
            let y01_early = phase_ns
          end
          if phase_ns > y01_late
            let y01_late = phase_ns
          end
        else
          if phase_ns < y23_early
            let y23_early = phase_ns
          end
          if phase_ns > y23_late
            let y23_late = phase_ns
          end
        end
      end
    end
    let k = k + 1
  end
end

* report
let missing = hold_failed + y_failed
foreach name supply_v release_s a_rise_s ck180_edge_s a_fall_s ab_fall_s ab_rise_s b_rise_s b_fall_s bb_fall_s bb_rise_s tap_a_s tap_b_s div_a_s p0_open_s a_edge_s a_fall_edge_s b_edge_s b_fall_edge_s
  if $name < 0
    echo "ck250_tree: measure $name failed"
    let missing = missing + 1
  end
end
if tree_charge_c >= 0 or div_charge_c >= 0
  echo "ck250_tree: supply charge not found"
  let missing = missing + 1
end
if y_changes < 16
  echo "ck250_tree: $&y_changes of 16 Y changes found"
  let missing = missing + 1
end
if missing > 0
  echo "ck250_tree: ERROR, $&missing measures failed, no figures"
  quit 1
end

let delay_ps = (a_rise_s - ck180_edge_s) * 1e12
let p0_after_div2_ps = (p0_open_s - div_a_s) * 1e12
let a_edge_ps = a_edge_s * 1e12
let a_fall_edge_ps = a_fall_edge_s * 1e12
let b_edge_ps = b_edge_s * 1e12
let b_fall_edge_ps = b_fall_edge_s * 1e12
let b_after_a_ps = (b_rise_s - a_rise_s) * 1e12
let ab_at_rise_ps = (ab_fall_s - a_rise_s) * 1e12
let ab_at_fall_ps = (ab_rise_s - a_fall_s) * 1e12
let bb_at_rise_ps = (bb_fall_s - b_rise_s) * 1e12
let bb_at_fall_ps = (bb_rise_s - b_fall_s) * 1e12
let local_a_ps = (a_rise_s - tap_a_s) * 1e12
let local_b_ps = (b_rise_s - tap_b_s) * 1e12
let local_mismatch_ps = local_b_ps - local_a_ps
let tree_ma = -tree_charge_c / 8n * 1e3
let div_ma = -div_charge_c / 8n * 1e3
let tree_pj_cycle = -tree_charge_c / 2 * supply_v * 1e12
let tree_pj_bit = tree_pj_cycle / 16
let hold_mv = hold_worst * 1e3
let y01_centre_ps = ((y01_early + y01_late) / 2 - 1.5) * 1e3
let y23_centre_ps = ((y23_early + y23_late) / 2 - 0.5) * 1e3
let y01_spare_ps = min(y01_early - 1.0, 2.0 - y01_late) * 1e3
let y23_spare_ps = min(y23_early - 0.0, 1.0 - y23_late) * 1e3

echo "ck250_delay_ps = $&delay_ps"
echo "p0_after_div2_ps = $&p0_after_div2_ps"
echo "ck250a_edge_ps = $&a_edge_ps"
echo "ck250a_fall_edge_ps = $&a_fall_edge_ps"
echo "ck250b_edge_ps = $&b_edge_ps"
echo "ck250b_fall_edge_ps = $&b_fall_edge_ps"
echo "ck250b_after_a_ps = $&b_after_a_ps"
echo "ab_skew_rise_ps = $&ab_at_rise_ps"
echo "ab_skew_fall_ps = $&ab_at_fall_ps"
echo "bb_skew_rise_ps = $&bb_at_rise_ps"
echo "bb_skew_fall_ps = $&bb_at_fall_ps"
echo "local_a_ps = $&local_a_ps"
echo "local_b_ps = $&local_b_ps"
echo "local_mismatch_ps = $&local_mismatch_ps"
echo "y01_early_ns = $&y01_early"
echo "y01_late_ns = $&y01_late"
echo "y01_centre_ps = $&y01_centre_ps"
echo "y01_spare_ps = $&y01_spare_ps"
echo "y23_early_ns = $&y23_early"
echo "y23_late_ns = $&y23_late"
echo "y23_centre_ps = $&y23_centre_ps"
echo "y23_spare_ps = $&y23_spare_ps"
echo "tree_current_ma = $&tree_ma"
echo "div2_current_ma = $&div_ma"
echo "tree_energy_pj_per_cycle = $&tree_pj_cycle"
echo "tree_energy_pj_per_bit = $&tree_pj_bit"
echo "reset_hold_mv = $&hold_mv"
.endc

.end
