div2_start testbench
* ------------------------------------------------------------------------------
* div2_start.sp               div2 phase after reset, delays and edges
* ------------------------------------------------------------------------------

.include build/xschem/div2.spice
.include spice/segment.spice

.param vdd = 1.8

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
.ends

* 200 um of logic clock route
.subckt route_200um near far
c0 near 0 10f
r1 near n1 10
c1 n1   0  20f
r2 n1   far 10
c2 far  0  10f
.ends

* ------------------------------------------------------------------------------
* Divider with its lane loads
* ------------------------------------------------------------------------------

* 100 ohm stands for the clkbuf output, the 80 ps ramp gives its 50 ps edge
.subckt div2_loaded ck0_src ck180_src rst_src vdd vss
rck0   ck0_src   ck0   100
rck180 ck180_src ck180 100
rrst   rst_src   rst_n 1k

xdut rst_n ck0 ck180 ck250a ck250ab ck250b ck250bb clk250 clk125 vdd vss div2

xra  ck250a  ck250a_far  route_1mm
xrab ck250ab ck250ab_far route_1mm
xrb  ck250b  ck250b_far  route_1mm
xrbb ck250bb ck250bb_far route_1mm

* The eight segments hang at the far end as one eight-fold chain of local
* clocks and latch muxes, exact for identical segments. The muxes hold static
* data and load the local nets with their drawn pins.
xclk ck250a_far ck250ab_far ck250b_far ck250bb_far la lab lb lbb vdd vss segment_clocks copies=8
xmux0 vdd vss la lab la lab y0 vdd vss mux2_latch m=8
xmux1 vdd vss la lab la lab y1 vdd vss mux2_latch m=8
xmux2 vdd vss la lab lb lbb y2 vdd vss mux2_latch m=8
xmux3 vdd vss la lab lb lbb y3 vdd vss mux2_latch m=8

* one logic clock input of 20 fF each
xr250 clk250 clk250_far route_200um
xr125 clk125 clk125_far route_200um
cl250 clk250_far vss 20f
cl125 clk125_far vss 20f
.ends

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup vdd 0 {vdd}

* CK0 rises at 0.5 ns and CK180 at 1.5 ns, RST_N released at 6 ns
vck0   ck0_src   0 pulse(0 {vdd} 0.46n 80p 80p 0.92n 2n)
vck180 ck180_src 0 pulse(0 {vdd} 1.46n 80p 80p 0.92n 2n)
vrst   rst_src   0 pulse(0 {vdd} 6n 100p 100p 100n 200n)

* ------------------------------------------------------------------------------
* Two dividers from opposite initial states
* ------------------------------------------------------------------------------

xone ck0_src ck180_src rst_src vdd 0 div2_loaded
xtwo ck0_src ck180_src rst_src vdd 0 div2_loaded

.ic v(xone.xdut.fa_m1)=0     v(xone.xdut.fa_s1)=0
+   v(xone.xdut.fb_m1)=0     v(xone.xdut.fb_s1)=0
+   v(xone.xdut.fc_m1)=0     v(xone.xdut.fc_s1)=0
+   v(xone.xdut.fd_m1)=0     v(xone.xdut.fd_s1)=0
+   v(xtwo.xdut.fa_m1)={vdd} v(xtwo.xdut.fa_s1)={vdd}
+   v(xtwo.xdut.fb_m1)={vdd} v(xtwo.xdut.fb_s1)={vdd}
+   v(xtwo.xdut.fc_m1)={vdd} v(xtwo.xdut.fc_s1)={vdd}
+   v(xtwo.xdut.fd_m1)={vdd} v(xtwo.xdut.fd_s1)={vdd}

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 34n

* every measure starts from a sentinel, so a failed one is caught
let unset = -1
let supply_v = unset
let release_s = unset
let ck180_edge_s = unset
let a_rise_s = unset
let a_next_rise_s = unset
let a_fall_s = unset
let ab_fall_s = unset
let ab_rise_s = unset
let b_rise_s = unset
let clk250_rise_s = unset
let clk125_rise_s = unset
let clk125_fall_s = unset
let clk250_paired_s = unset
let a_edge_s = unset
let tap_edge_s = unset
let pin_a_rise_s = unset
let a_fall_edge_s = unset
let b_edge_s = unset
let clk250_edge_s = unset
let clk125_edge_s = unset
let ck0_charge_c = unset
let ck180_charge_c = unset
let one_a_s = unset
let two_a_s = unset
let one_b_s = unset
let two_b_s = unset
let one_125_s = unset
let two_125_s = unset

meas tran supply_v find v(vdd) at=1n
let half = supply_v / 2
let low = supply_v * 0.2
let high = supply_v * 0.8

* both dividers, edge by edge after release
meas tran release_s when v(xone.rst_n)=half rise=1
let match_err = 0
let edge = 1
while edge le 3
  let one_a_s = unset
  let two_a_s = unset
  let one_b_s = unset
  let two_b_s = unset
  let one_125_s = unset
  let two_125_s = unset
  meas tran one_a_s   when v(xone.la)=half rise=$&edge td=$&release_s
  meas tran two_a_s   when v(xtwo.la)=half rise=$&edge td=$&release_s
  meas tran one_b_s   when v(xone.lb)=half rise=$&edge td=$&release_s
  meas tran two_b_s   when v(xtwo.lb)=half rise=$&edge td=$&release_s
  meas tran one_125_s when v(xone.clk125)=half rise=$&edge td=$&release_s
  meas tran two_125_s when v(xtwo.clk125)=half rise=$&edge td=$&release_s
  if one_a_s < 0 or two_a_s < 0 or one_b_s < 0 or two_b_s < 0 or one_125_s < 0 or two_125_s < 0
    let match_err = 1
  end
  if abs(one_a_s - two_a_s) > 10p or abs(one_b_s - two_b_s) > 10p or abs(one_125_s - two_125_s) > 10p
    let match_err = 1
  end
  let edge = edge + 1
end
let first_a_s = unset
let first_ck180_s = unset
meas tran first_a_s when v(xone.la)=half rise=1 td=$&release_s
meas tran first_ck180_s when v(xone.ck180)=half rise=1 td=$&release_s

* outputs held during reset, from 2 ns to the release
let hold_to = release_s - 0.1n
let hold_worst = 0
let hold_failed = 0
foreach node xone.la xone.lb xone.clk250 xone.clk125 xtwo.la xtwo.lb xtwo.clk250 xtwo.clk125
  let hold_v = unset
  meas tran hold_v max v($node) from=2n to=$&hold_to
  if hold_v < 0
    let hold_failed = hold_failed + 1
  end
  if hold_v > hold_worst
    let hold_worst = hold_v
  end
end
foreach node xone.lab xone.lbb xtwo.lab xtwo.lbb
  let hold_v = unset
  meas tran hold_v min v($node) from=2n to=$&hold_to
  if hold_v < 0
    let hold_failed = hold_failed + 1
  end
  if supply_v - hold_v > hold_worst
    let hold_worst = supply_v - hold_v
  end
end

* settled cycle at the far pins, 10 ns after release
let settled = release_s + 10n
meas tran a_rise_s when v(xone.la)=half rise=1 td=$&settled
let ck180_from = a_rise_s - 2n
meas tran ck180_edge_s when v(xone.ck180)=half rise=1 td=$&ck180_from
meas tran pin_a_rise_s when v(xone.ck250a)=half rise=1 td=$&ck180_edge_s
meas tran ab_fall_s when v(xone.lab)=half fall=1 td=$&ck180_edge_s
meas tran a_fall_s when v(xone.la)=half fall=1 td=$&a_rise_s
meas tran ab_rise_s when v(xone.lab)=half rise=1 td=$&a_rise_s
meas tran b_rise_s when v(xone.lb)=half rise=1 td=$&a_rise_s
meas tran clk250_rise_s when v(xone.clk250)=half rise=1 td=$&a_rise_s
meas tran a_next_rise_s when v(xone.la)=half rise=1 td=$&clk250_rise_s
meas tran clk125_rise_s when v(xone.clk125)=half rise=1 td=$&settled
meas tran clk125_fall_s when v(xone.clk125)=half fall=1 td=$&clk125_rise_s
let paired_from = clk125_rise_s - 1n
meas tran clk250_paired_s when v(xone.clk250)=half rise=1 td=$&paired_from

* 20-80 % edges at the far pins, and at the far end of the 1 mm line
meas tran a_edge_s trig v(xone.la) val=$&low rise=1 td=$&ck180_edge_s targ v(xone.la) val=$&high rise=1 td=$&ck180_edge_s
meas tran a_fall_edge_s trig v(xone.la) val=$&high fall=1 td=$&a_rise_s targ v(xone.la) val=$&low fall=1 td=$&a_rise_s
meas tran b_edge_s trig v(xone.lb) val=$&low rise=1 td=$&a_rise_s targ v(xone.lb) val=$&high rise=1 td=$&a_rise_s
meas tran tap_edge_s trig v(xone.ck250a_far) val=$&low rise=1 td=$&ck180_edge_s targ v(xone.ck250a_far) val=$&high rise=1 td=$&ck180_edge_s
meas tran clk250_edge_s trig v(xone.clk250) val=$&low rise=1 td=$&a_rise_s targ v(xone.clk250) val=$&high rise=1 td=$&a_rise_s
meas tran clk125_edge_s trig v(xone.clk125) val=$&low rise=1 td=$&settled targ v(xone.clk125) val=$&high rise=1 td=$&settled

* input charge over one rising half period of each clock
let ck0_current = (v(ck0_src) - v(xone.ck0)) / 100
let ck180_current = (v(ck180_src) - v(xone.ck180)) / 100
let ck0_from = ck180_edge_s - 1.1n
let ck0_to = ck180_edge_s - 0.1n
let ck180_start = ck180_edge_s - 0.1n
let ck180_to = ck180_edge_s + 0.9n
meas tran ck0_charge_c integ ck0_current from=$&ck0_from to=$&ck0_to
meas tran ck180_charge_c integ ck180_current from=$&ck180_start to=$&ck180_to

* report
let missing = hold_failed
foreach name supply_v release_s first_a_s first_ck180_s ck180_edge_s pin_a_rise_s tap_edge_s a_rise_s a_next_rise_s a_fall_s ab_fall_s ab_rise_s b_rise_s clk250_rise_s clk125_rise_s clk125_fall_s clk250_paired_s a_edge_s a_fall_edge_s b_edge_s clk250_edge_s clk125_edge_s ck0_charge_c ck180_charge_c
  if $name < 0
    echo "div2_start: measure $name failed"
    let missing = missing + 1
  end
end

if missing > 0
  echo "div2_start: ERROR, $&missing measures failed, no figures"
  quit 1
end

let phase_match = 1 - match_err
let hold_mv = hold_worst * 1e3
let delay_ps = (a_rise_s - ck180_edge_s) * 1e12
let pin_delay_ps = (pin_a_rise_s - ck180_edge_s) * 1e12
let after_ck0_ns = (a_rise_s - ck180_edge_s + 1n) * 1e9
let b_after_a_ps = (b_rise_s - a_rise_s) * 1e12
let capture_ns = (a_next_rise_s - clk250_rise_s) * 1e9
let clk250_after_a_ns = (clk250_rise_s - a_rise_s) * 1e9
let skew_ps = (clk125_rise_s - clk250_paired_s) * 1e12
let clk125_high_ns = (clk125_fall_s - clk125_rise_s) * 1e9
let a_high_ns = (a_fall_s - a_rise_s) * 1e9
let ab_skew_rise_ps = (ab_fall_s - a_rise_s) * 1e12
let ab_skew_fall_ps = (ab_rise_s - a_fall_s) * 1e12
let first_edge_ck180 = first_a_s - first_ck180_s
let a_edge_ps = a_edge_s * 1e12
let tap_edge_ps = tap_edge_s * 1e12
let a_fall_edge_ps = a_fall_edge_s * 1e12
let b_edge_ps = b_edge_s * 1e12
let clk250_edge_ps = clk250_edge_s * 1e12
let clk125_edge_ps = clk125_edge_s * 1e12
let ck0_input_ff = ck0_charge_c / supply_v * 1e15
let ck180_input_ff = ck180_charge_c / supply_v * 1e15

* the first CK250A edge must follow the first CK180 edge after release
if first_edge_ck180 > 1n or first_edge_ck180 < 0
  let phase_match = 0
end

echo "div2_phase_match = $&phase_match"
echo "reset_hold_mv = $&hold_mv"
echo "ck250a_delay_ps = $&delay_ps"
echo "ck250a_pin_delay_ps = $&pin_delay_ps"
echo "ck250a_after_ck0_ns = $&after_ck0_ns"
echo "ck250b_after_a_ps = $&b_after_a_ps"
echo "clk250_to_capture_ns = $&capture_ns"
echo "clk250_after_ck250a_ns = $&clk250_after_a_ns"
echo "clk125_skew_ps = $&skew_ps"
echo "clk125_high_ns = $&clk125_high_ns"
echo "ck250a_high_ns = $&a_high_ns"
echo "ck250ab_skew_rise_ps = $&ab_skew_rise_ps"
echo "ck250ab_skew_fall_ps = $&ab_skew_fall_ps"
echo "ck250a_edge_ps = $&a_edge_ps"
echo "ck250a_fall_edge_ps = $&a_fall_edge_ps"
echo "ck250b_edge_ps = $&b_edge_ps"
echo "ck250a_tap_edge_ps = $&tap_edge_ps"
echo "clk250_edge_ps = $&clk250_edge_ps"
echo "clk125_edge_ps = $&clk125_edge_ps"
echo "ck0_input_ff = $&ck0_input_ff"
echo "ck180_input_ff = $&ck180_input_ff"
.endc

.end
