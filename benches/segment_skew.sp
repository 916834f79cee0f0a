segment_skew: eight segments of every weight into the pad pair
* ------------------------------------------------------------------------------
* segment_skew.sp     leg timing across segment weights and sides
* ------------------------------------------------------------------------------
.include spice/segment.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t0     = 2n
.param ui     = 500p
.param tedge  = 60p
.param dedge  = 80p
.param tcapture = {t0+1.2n}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd     vdd   0      {vdd}
Vss     vss   0      0

* ------------------------------------------------------------------------------
* Pulses and 250 MHz clocks
* ------------------------------------------------------------------------------
* P_k crosses mid-rail at t0 + k*ui. CK250A rises 1.2 ns into the quarter-rate
* cycle, about 0.1 ns ahead of the local pins behind the 1 mm line and the
* segments' ck250buf, so that the stream 0 and 1 mux outputs change near 1.5 ns,
* and CK250B follows 1 ns later.
Vp0     pr0   0      pulse(0 {vdd} {t0-tedge/2}      {tedge} {tedge} {ui-tedge} {4*ui})
Vp1     pr1   0      pulse(0 {vdd} {t0+ui-tedge/2}   {tedge} {tedge} {ui-tedge} {4*ui})
Vp2     pr2   0      pulse(0 {vdd} {t0+2*ui-tedge/2} {tedge} {tedge} {ui-tedge} {4*ui})
Vp3     pr3   0      pulse(0 {vdd} {t0+3*ui-tedge/2} {tedge} {tedge} {ui-tedge} {4*ui})
Vpb0    pbr0  0      pulse({vdd} 0 {t0-tedge/2}      {tedge} {tedge} {ui-tedge} {4*ui})
Vpb1    pbr1  0      pulse({vdd} 0 {t0+ui-tedge/2}   {tedge} {tedge} {ui-tedge} {4*ui})
Vpb2    pbr2  0      pulse({vdd} 0 {t0+2*ui-tedge/2} {tedge} {tedge} {ui-tedge} {4*ui})
Vpb3    pbr3  0      pulse({vdd} 0 {t0+3*ui-tedge/2} {tedge} {tedge} {ui-tedge} {4*ui})
Rp0     pr0   p0     100
Rp1     pr1   p1     100
Rp2     pr2   p2     100
Rp3     pr3   p3     100
Rpb0    pbr0  pb0    100
Rpb1    pbr1  pb1    100
Rpb2    pbr2  pb2    100
Rpb3    pbr3  pb3    100

Vcka    ckar  0      pulse(0 {vdd} {tcapture-tedge/2}    {tedge} {tedge} {4*ui-tedge} {8*ui})
Vckab   ckabr 0      pulse({vdd} 0 {tcapture-tedge/2}    {tedge} {tedge} {4*ui-tedge} {8*ui})
Vckb    ckbr  0      pulse(0 {vdd} {tcapture+1n-tedge/2} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vckbb   ckbbr 0      pulse({vdd} 0 {tcapture+1n-tedge/2} {tedge} {tedge} {4*ui-tedge} {8*ui})
Rcka    ckar  ck250a_d  100
Rckab   ckabr ck250ab_d 100
Rckb    ckbr  ck250b_d  100
Rckbb   ckbbr ck250bb_d 100

* capture and select clock route, 1 mm each (wire estimate), eight segments
* at its far end
.subckt route_1mm near far
cw_near near 0   100f
rw      near far 100
cw_far  far  0   100f
.ends
Xrcka   ck250a_d  ck250a  route_1mm
Xrckab  ck250ab_d ck250ab route_1mm
Xrckb   ck250b_d  ck250b  route_1mm
Xrckbb  ck250bb_d ck250bb route_1mm

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* Both patterns start low and change 0.5 ns after a CK250A rise. Pattern A
* feeds S0, S1, S4 and S5, pattern B the rest, so every cycle serialises
* 1010 1010 or 0101 0101 and each slot switches.
Vda     da    0      pulse(0 {vdd} {tcapture+0.5n-dedge/2} {dedge} {dedge} {8*ui-dedge} {16*ui})
Vdb     db    0      pulse(0 {vdd} {tcapture+4.5n-dedge/2} {dedge} {dedge} {8*ui-dedge} {16*ui})
Rda     da    dab    200
Rdb     db    dbb    200

* ------------------------------------------------------------------------------
* Segments, each input from its own kit buffer
* ------------------------------------------------------------------------------
Xbuf1_0 dab vss vss vdd vdd s1_0 sky130_fd_sc_hd__buf_1
Xbuf1_1 dab vss vss vdd vdd s1_1 sky130_fd_sc_hd__buf_1
Xbuf1_2 dbb vss vss vdd vdd s1_2 sky130_fd_sc_hd__buf_1
Xbuf1_3 dbb vss vss vdd vdd s1_3 sky130_fd_sc_hd__buf_1
Xbuf1_4 dab vss vss vdd vdd s1_4 sky130_fd_sc_hd__buf_1
Xbuf1_5 dab vss vss vdd vdd s1_5 sky130_fd_sc_hd__buf_1
Xbuf1_6 dbb vss vss vdd vdd s1_6 sky130_fd_sc_hd__buf_1
Xbuf1_7 dbb vss vss vdd vdd s1_7 sky130_fd_sc_hd__buf_1
Xseg1 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp1 txn1 vdd vss segment weight=1
Rwp1 txp1 txp 0.5
Rwn1 txn1 txn 0.5

Xbuf2_0 dab vss vss vdd vdd s2_0 sky130_fd_sc_hd__buf_1
Xbuf2_1 dab vss vss vdd vdd s2_1 sky130_fd_sc_hd__buf_1
Xbuf2_2 dbb vss vss vdd vdd s2_2 sky130_fd_sc_hd__buf_1
Xbuf2_3 dbb vss vss vdd vdd s2_3 sky130_fd_sc_hd__buf_1
Xbuf2_4 dab vss vss vdd vdd s2_4 sky130_fd_sc_hd__buf_1
Xbuf2_5 dab vss vss vdd vdd s2_5 sky130_fd_sc_hd__buf_1
Xbuf2_6 dbb vss vss vdd vdd s2_6 sky130_fd_sc_hd__buf_1
Xbuf2_7 dbb vss vss vdd vdd s2_7 sky130_fd_sc_hd__buf_1
Xseg2 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp2 txn2 vdd vss segment weight=2
Rwp2 txp2 txp 0.5
Rwn2 txn2 txn 0.5

Xbuf3_0 dab vss vss vdd vdd s3_0 sky130_fd_sc_hd__buf_1
Xbuf3_1 dab vss vss vdd vdd s3_1 sky130_fd_sc_hd__buf_1
Xbuf3_2 dbb vss vss vdd vdd s3_2 sky130_fd_sc_hd__buf_1
Xbuf3_3 dbb vss vss vdd vdd s3_3 sky130_fd_sc_hd__buf_1
Xbuf3_4 dab vss vss vdd vdd s3_4 sky130_fd_sc_hd__buf_1
Xbuf3_5 dab vss vss vdd vdd s3_5 sky130_fd_sc_hd__buf_1
Xbuf3_6 dbb vss vss vdd vdd s3_6 sky130_fd_sc_hd__buf_1
Xbuf3_7 dbb vss vss vdd vdd s3_7 sky130_fd_sc_hd__buf_1
Xseg3 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp3 txn3 vdd vss segment weight=4
Rwp3 txp3 txp 0.5
Rwn3 txn3 txn 0.5

Xbuf4_0 dab vss vss vdd vdd s4_0 sky130_fd_sc_hd__buf_1
Xbuf4_1 dab vss vss vdd vdd s4_1 sky130_fd_sc_hd__buf_1
Xbuf4_2 dbb vss vss vdd vdd s4_2 sky130_fd_sc_hd__buf_1
Xbuf4_3 dbb vss vss vdd vdd s4_3 sky130_fd_sc_hd__buf_1
Xbuf4_4 dab vss vss vdd vdd s4_4 sky130_fd_sc_hd__buf_1
Xbuf4_5 dab vss vss vdd vdd s4_5 sky130_fd_sc_hd__buf_1
Xbuf4_6 dbb vss vss vdd vdd s4_6 sky130_fd_sc_hd__buf_1
Xbuf4_7 dbb vss vss vdd vdd s4_7 sky130_fd_sc_hd__buf_1
Xseg4 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 s4_6 s4_7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp4 txn4 vdd vss segment weight=8
Rwp4 txp4 txp 0.5
Rwn4 txn4 txn 0.5

Xbuf5_0 dab vss vss vdd vdd s5_0 sky130_fd_sc_hd__buf_1
Xbuf5_1 dab vss vss vdd vdd s5_1 sky130_fd_sc_hd__buf_1
Xbuf5_2 dbb vss vss vdd vdd s5_2 sky130_fd_sc_hd__buf_1
Xbuf5_3 dbb vss vss vdd vdd s5_3 sky130_fd_sc_hd__buf_1
Xbuf5_4 dab vss vss vdd vdd s5_4 sky130_fd_sc_hd__buf_1
Xbuf5_5 dab vss vss vdd vdd s5_5 sky130_fd_sc_hd__buf_1
Xbuf5_6 dbb vss vss vdd vdd s5_6 sky130_fd_sc_hd__buf_1
Xbuf5_7 dbb vss vss vdd vdd s5_7 sky130_fd_sc_hd__buf_1
Xseg5 s5_0 s5_1 s5_2 s5_3 s5_4 s5_5 s5_6 s5_7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp5 txn5 vdd vss segment weight=16
Rwp5 txp5 txp 0.5
Rwn5 txn5 txn 0.5

Xbuf6_0 dab vss vss vdd vdd s6_0 sky130_fd_sc_hd__buf_1
Xbuf6_1 dab vss vss vdd vdd s6_1 sky130_fd_sc_hd__buf_1
Xbuf6_2 dbb vss vss vdd vdd s6_2 sky130_fd_sc_hd__buf_1
Xbuf6_3 dbb vss vss vdd vdd s6_3 sky130_fd_sc_hd__buf_1
Xbuf6_4 dab vss vss vdd vdd s6_4 sky130_fd_sc_hd__buf_1
Xbuf6_5 dab vss vss vdd vdd s6_5 sky130_fd_sc_hd__buf_1
Xbuf6_6 dbb vss vss vdd vdd s6_6 sky130_fd_sc_hd__buf_1
Xbuf6_7 dbb vss vss vdd vdd s6_7 sky130_fd_sc_hd__buf_1
Xseg6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 s6_7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp6 txn6 vdd vss segment weight=32
Rwp6 txp6 txp 0.5
Rwn6 txn6 txn 0.5

Xbuf7_0 dab vss vss vdd vdd s7_0 sky130_fd_sc_hd__buf_1
Xbuf7_1 dab vss vss vdd vdd s7_1 sky130_fd_sc_hd__buf_1
Xbuf7_2 dbb vss vss vdd vdd s7_2 sky130_fd_sc_hd__buf_1
Xbuf7_3 dbb vss vss vdd vdd s7_3 sky130_fd_sc_hd__buf_1
Xbuf7_4 dab vss vss vdd vdd s7_4 sky130_fd_sc_hd__buf_1
Xbuf7_5 dab vss vss vdd vdd s7_5 sky130_fd_sc_hd__buf_1
Xbuf7_6 dbb vss vss vdd vdd s7_6 sky130_fd_sc_hd__buf_1
Xbuf7_7 dbb vss vss vdd vdd s7_7 sky130_fd_sc_hd__buf_1
Xseg7 s7_0 s7_1 s7_2 s7_3 s7_4 s7_5 s7_6 s7_7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp7 txn7 vdd vss segment weight=32
Rwp7 txp7 txp 0.5
Rwn7 txn7 txn 0.5

Xbuf8_0 dab vss vss vdd vdd s8_0 sky130_fd_sc_hd__buf_1
Xbuf8_1 dab vss vss vdd vdd s8_1 sky130_fd_sc_hd__buf_1
Xbuf8_2 dbb vss vss vdd vdd s8_2 sky130_fd_sc_hd__buf_1
Xbuf8_3 dbb vss vss vdd vdd s8_3 sky130_fd_sc_hd__buf_1
Xbuf8_4 dab vss vss vdd vdd s8_4 sky130_fd_sc_hd__buf_1
Xbuf8_5 dab vss vss vdd vdd s8_5 sky130_fd_sc_hd__buf_1
Xbuf8_6 dbb vss vss vdd vdd s8_6 sky130_fd_sc_hd__buf_1
Xbuf8_7 dbb vss vss vdd vdd s8_7 sky130_fd_sc_hd__buf_1
Xseg8 s8_0 s8_1 s8_2 s8_3 s8_4 s8_5 s8_6 s8_7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp8 txn8 vdd vss segment weight=32
Rwp8 txp8 txp 0.5
Rwn8 txn8 txn 0.5

* ------------------------------------------------------------------------------
* Pads and termination
* ------------------------------------------------------------------------------
* leg bus to each pad (wire estimate)
Cwp     txp   0      40f
Cwn     txn   0      40f
Xpadp   txp   vdd vss pad_esd
Xpadn   txn   vdd vss pad_esd
Rterm   txp   txn    100

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------
.control
set num_threads=1
* A 10 ps step moved the slow TXP/TXN figure by 2 ps with device order
tran 1p 15.5n 0 2p
let failed = 0
let mid = v(vdd)[0]/2
let seg_skew = 0
let side_skew = 0

* crossings after 10 ns, once the latch muxes hold the pattern
foreach i 1 2 3 4
  foreach e 1 2
    if $e = 1
      set pedge = rise
      set nedge = fall
    else
      set pedge = fall
      set nedge = rise
    end
    let p_first = 1
    let p_last = 0
    let n_first = 1
    let n_last = 0
    foreach s 1 2 3 4 5 6 7 8
      let legp_seg{$s}_{$pedge}{$i}_s = -1
      let legn_seg{$s}_{$nedge}{$i}_s = -1
      meas tran legp_seg{$s}_{$pedge}{$i}_s when v(xseg{$s}.xlegp.drv)=$&mid $pedge=$i td=10n
      meas tran legn_seg{$s}_{$nedge}{$i}_s when v(xseg{$s}.xlegn.drv)=$&mid $nedge=$i td=10n
      let t_p_s = legp_seg{$s}_{$pedge}{$i}_s
      let t_n_s = legn_seg{$s}_{$nedge}{$i}_s
      if (t_p_s < 0) | (t_n_s < 0)
        echo "error: leg crossing $i ($pedge) of segment $s not found"
        let failed = 1
      end
      if t_p_s < p_first
        let p_first = t_p_s
      end
      if t_p_s > p_last
        let p_last = t_p_s
      end
      if t_n_s < n_first
        let n_first = t_n_s
      end
      if t_n_s > n_last
        let n_last = t_n_s
      end
      let side = abs(t_p_s - t_n_s)
      if side > side_skew
        let side_skew = side
      end
    end
    if (p_last - p_first) > seg_skew
      let seg_skew = p_last - p_first
    end
    if (n_last - n_first) > seg_skew
      let seg_skew = n_last - n_first
    end
  end
end

* ser4 share of the side skew, taken at the predriver inputs of segment 6
let q_skew = 0
foreach i 1 2 3 4
  let q_rise{$i}_s = -1
  let qb_fall{$i}_s = -1
  meas tran q_rise{$i}_s when v(xseg6.q)=$&mid rise=$i td=10n
  meas tran qb_fall{$i}_s when v(xseg6.qb)=$&mid fall=$i td=10n
  let t_q_s = q_rise{$i}_s
  let t_qb_s = qb_fall{$i}_s
  if (t_q_s < 0) | (t_qb_s < 0)
    echo "error: ser4 crossing $i not found"
    let failed = 1
  end
  if abs(t_q_s - t_qb_s) > q_skew
    let q_skew = abs(t_q_s - t_qb_s)
  end
  let q_fall{$i}_s = -1
  let qb_rise{$i}_s = -1
  meas tran q_fall{$i}_s when v(xseg6.q)=$&mid fall=$i td=10n
  meas tran qb_rise{$i}_s when v(xseg6.qb)=$&mid rise=$i td=10n
  let t_q_s = q_fall{$i}_s
  let t_qb_s = qb_rise{$i}_s
  if (t_q_s < 0) | (t_qb_s < 0)
    echo "error: ser4 crossing $i not found"
    let failed = 1
  end
  if abs(t_q_s - t_qb_s) > q_skew
    let q_skew = abs(t_q_s - t_qb_s)
  end
end

if failed = 0
  let value = seg_skew*1e12
  echo "seg_skew_ps = $&value"
  let value = side_skew*1e12
  echo "txp_txn_skew_ps = $&value"
  let value = q_skew*1e12
  echo "ser4_q_qb_skew_ps = $&value"
else
  echo "error: segment_skew measurement failed"
  quit 1
end
.endc
.end
