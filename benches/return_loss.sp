return_loss: output impedance, return loss, swing and edge at the pads
* ------------------------------------------------------------------------------
* return_loss.sp      output of the DAC pair at the pads
* ------------------------------------------------------------------------------
* Run by benches/pad_bench.py, whose run folder holds the corner's header and
* the cells with pad_esd's wiring at the corner.
.include header.spice
.include cells.spice

.param rsource=250
.param rload=100

* ------------------------------------------------------------------------------
* One side: eight predrivers and legs, bus and pad as in tx_analog
* ------------------------------------------------------------------------------

.subckt dac_side B0 B1 B2 B3 B4 T0 T1 T2 PAD VDD VSS
xpb0 B0 gb0 VDD VSS predrv
xpb1 B1 gb1 VDD VSS predrv
xpb2 B2 gb2 VDD VSS predrv
xpb3 B3 gb3 VDD VSS predrv
xpb4 B4 gb4 VDD VSS predrv
xpt0 T0 gt0 VDD VSS predrv
xpt1 T1 gt1 VDD VSS predrv
xpt2 T2 gt2 VDD VSS predrv

* predriver to leg gate (wire estimate, as in segment)
cgb0 gb0 VSS 8f
cgb1 gb1 VSS 8f
cgb2 gb2 VSS 8f
cgb3 gb3 VSS 8f
cgb4 gb4 VSS 8f
cgt0 gt0 VSS 8f
cgt1 gt1 VSS 8f
cgt2 gt2 VSS 8f

xlb0 gb0 lb0 VDD VSS sst_leg weight=1
xlb1 gb1 lb1 VDD VSS sst_leg weight=2
xlb2 gb2 lb2 VDD VSS sst_leg weight=4
xlb3 gb3 lb3 VDD VSS sst_leg weight=8
xlb4 gb4 lb4 VDD VSS sst_leg weight=16
xlt0 gt0 lt0 VDD VSS sst_leg weight=32
xlt1 gt1 lt1 VDD VSS sst_leg weight=32
xlt2 gt2 lt2 VDD VSS sst_leg weight=32

* leg outputs to the pad, 60 um of wide bus each (wire estimate)
rwb0 lb0 PAD 0.5
rwb1 lb1 PAD 0.5
rwb2 lb2 PAD 0.5
rwb3 lb3 PAD 0.5
rwb4 lb4 PAD 0.5
rwt0 lt0 PAD 0.5
rwt1 lt1 PAD 0.5
rwt2 lt2 PAD 0.5
cwpad PAD VSS 40f

xpad PAD VDD VSS pad_esd
.ends dac_side

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Mid code held (63 on TXP, 64 on TXN), a 1 A ac current into TXP out of TXN
* ------------------------------------------------------------------------------

* 63: B0..B4 and T0 high. 64: T0 and T1 high.
rhi hi vdd {rsource}
rlo lo vss {rsource}
xmidp hi hi hi hi hi hi lo lo txp_mid vdd vss dac_side
xmidn lo lo lo lo lo hi hi lo txn_mid vdd vss dac_side
iprobe txn_mid txp_mid dc 0 ac 1

* ------------------------------------------------------------------------------
* Full swing into 100 ohm: codes 127 and 0 in turn
* ------------------------------------------------------------------------------

vdata datap 0 pulse(0 {vdd} 2n 80p 80p 3n 10n)
vdatn datan 0 pulse({vdd} 0 2n 80p 80p 3n 10n)
rdp0 datap dp0 {rsource}
rdp1 datap dp1 {rsource}
rdp2 datap dp2 {rsource}
rdp3 datap dp3 {rsource}
rdp4 datap dp4 {rsource}
rdp5 datap dp5 {rsource}
rdp6 datap dp6 {rsource}
rdp7 datap dp7 {rsource}
rdn0 datan dn0 {rsource}
rdn1 datan dn1 {rsource}
rdn2 datan dn2 {rsource}
rdn3 datan dn3 {rsource}
rdn4 datan dn4 {rsource}
rdn5 datan dn5 {rsource}
rdn6 datan dn6 {rsource}
rdn7 datan dn7 {rsource}
xswp dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 txp vdd vss dac_side
xswn dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 txn vdd vss dac_side
rterm txp txn {rload}

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------
.control
set num_threads=1

* ac: differential impedance and return loss against 100 ohm
ac dec 50 1e6 1e10
let zdiff = v(txp_mid) - v(txn_mid)
let gamma = (zdiff - 100) / (zdiff + 100)
let sdd22 = db(gamma)
let zdiff_1mhz_ohm = mag(zdiff[0])
let zdiff_1ghz_ohm = mag(zdiff[150])
let sdd22_db_1ghz = real(sdd22[150])
let frequency_1ghz = real(frequency[150])
if abs(frequency_1ghz - 1e9) > 1
  echo "error: the ac sweep has no point at 1 GHz"
  quit 1
end
let side_ohm = zdiff_1mhz_ohm / 2
echo "sdd22_db_1ghz = $&sdd22_db_1ghz"
echo "zdiff_1mhz_ohm = $&zdiff_1mhz_ohm"
echo "zdiff_1ghz_ohm = $&zdiff_1ghz_ohm"
echo "side_ohm = $&side_ohm"

* tran: levels at codes 127 and 0 into 100 ohm, then the 20-80 % edges
tran 1p 8n
let supply = v(vdd)[0]
let vp_hi = -1
let vn_hi = -1
let vp_lo = -1
let vn_lo = -1
meas tran vp_hi find v(txp) at=4.9n
meas tran vn_hi find v(txn) at=4.9n
meas tran vp_lo find v(txp) at=1.9n
meas tran vn_lo find v(txn) at=1.9n
if (vp_hi < 0) | (vn_hi < 0) | (vp_lo < 0) | (vn_lo < 0)
  echo "error: static pad levels not measured"
  quit 1
end
let vdiff_hi = vp_hi - vn_hi
let vdiff_lo = vp_lo - vn_lo
let swing = vdiff_hi - vdiff_lo
let common_hi = (vp_hi + vn_hi) / 2
let common_lo = (vp_lo + vn_lo) / 2

let d20 = vdiff_lo + 0.2 * swing
let d80 = vdiff_lo + 0.8 * swing
let vd = v(txp) - v(txn)
let t_r20 = -1
let t_r80 = -1
let t_f80 = -1
let t_f20 = -1
meas tran t_r20 when vd=$&d20 rise=1
meas tran t_r80 when vd=$&d80 rise=1
meas tran t_f80 when vd=$&d80 fall=1
meas tran t_f20 when vd=$&d20 fall=1
if (t_r20 < 0) | (t_r80 < 0) | (t_f80 < 0) | (t_f20 < 0) | (swing <= 0)
  echo "error: pad edges not measured"
  quit 1
end
let rise_ps = (t_r80 - t_r20) * 1e12
let fall_ps = (t_f20 - t_f80) * 1e12
let swing_vppd = swing
let common_mode_v = (common_hi + common_lo) / 2

echo "swing_vppd = $&swing_vppd"
echo "common_mode_v = $&common_mode_v"
echo "edge_rise_ps = $&rise_ps"
echo "edge_fall_ps = $&fall_ps"
quit 0
.endc
.end
