slots: four slot widths at the pads, serialiser with its lane loads, through the package
* ------------------------------------------------------------------------------
* slots.sp                    slot widths at the pads, with mismatch
* ------------------------------------------------------------------------------

.include spice/segment.spice

* ------------------------------------------------------------------------------
* Package and decoupling
* ------------------------------------------------------------------------------

* vip feeds the IP alone. The IP's own ground is rail_vss, not node 0.
vip      vip_p    0        {vdd}
lpkg_vdd vip_p    pkg_vdd  1n
rpkg_vdd pkg_vdd  rail_vdd 0.1
lpkg_vss 0        pkg_vss  1n
rpkg_vss pkg_vss  rail_vss 0.1

* the lane's twelve slices
xdec0  rail_vdd rail_vss decap
xdec1  rail_vdd rail_vss decap
xdec2  rail_vdd rail_vss decap
xdec3  rail_vdd rail_vss decap
xdec4  rail_vdd rail_vss decap
xdec5  rail_vdd rail_vss decap
xdec6  rail_vdd rail_vss decap
xdec7  rail_vdd rail_vss decap
xdec8  rail_vdd rail_vss decap
xdec9  rail_vdd rail_vss decap
xdec10 rail_vdd rail_vss decap
xdec11 rail_vdd rail_vss decap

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

xcb0 ck0_in   ck0_b   rail_vdd rail_vss clkbuf
xcb1 ck90_in  ck90_b  rail_vdd rail_vss clkbuf
xcb2 ck180_in ck180_b rail_vdd rail_vss clkbuf
xcb3 ck270_in ck270_b rail_vdd rail_vss clkbuf

* clock route, 300 um each (wire estimate)
cw_ck0a   ck0_b   rail_vss 30f
rw_ck0    ck0_b   ck0      30
cw_ck0b   ck0     rail_vss 30f
cw_ck90a  ck90_b  rail_vss 30f
rw_ck90   ck90_b  ck90     30
cw_ck90b  ck90    rail_vss 30f
cw_ck180a ck180_b rail_vss 30f
rw_ck180  ck180_b ck180    30
cw_ck180b ck180   rail_vss 30f
cw_ck270a ck270_b rail_vss 30f
rw_ck270  ck270_b ck270    30
cw_ck270b ck270   rail_vss 30f

xpg ck0 ck90 ck180 ck270 p0_d p1_d p2_d p3_d pb0_d pb1_d pb2_d pb3_d rail_vdd rail_vss pulse_gen

xdiv  rst_n ck0  ck180 ck250a_d ck250ab_d ck250b_d ck250bb_d clk250_d clk125_d rail_vdd rail_vss div2
xdivd rst_n ck90 ck270 dum_a    dum_ab    dum_b    dum_bb    dum_250  dum_125  rail_vdd rail_vss div2

* pulse route to eight segments, 250 um each (wire estimate)
cw_p0a  p0_d  rail_vss 25f
rw_p0   p0_d  p0       25
cw_p0b  p0    rail_vss 25f
cw_p1a  p1_d  rail_vss 25f
rw_p1   p1_d  p1       25
cw_p1b  p1    rail_vss 25f
cw_p2a  p2_d  rail_vss 25f
rw_p2   p2_d  p2       25
cw_p2b  p2    rail_vss 25f
cw_p3a  p3_d  rail_vss 25f
rw_p3   p3_d  p3       25
cw_p3b  p3    rail_vss 25f
cw_pb0a pb0_d rail_vss 25f
rw_pb0  pb0_d pb0      25
cw_pb0b pb0   rail_vss 25f
cw_pb1a pb1_d rail_vss 25f
rw_pb1  pb1_d pb1      25
cw_pb1b pb1   rail_vss 25f
cw_pb2a pb2_d rail_vss 25f
rw_pb2  pb2_d pb2      25
cw_pb2b pb2   rail_vss 25f
cw_pb3a pb3_d rail_vss 25f
rw_pb3  pb3_d pb3      25
cw_pb3b pb3   rail_vss 25f

* capture and select clock route, 1 mm each (wire estimate)
cw_ckaa  ck250a_d  rail_vss 100f
rw_cka   ck250a_d  ck250a   100
cw_ckab  ck250a    rail_vss 100f
cw_ckaba ck250ab_d rail_vss 100f
rw_ckab  ck250ab_d ck250ab  100
cw_ckabb ck250ab   rail_vss 100f
cw_ckba  ck250b_d  rail_vss 100f
rw_ckb   ck250b_d  ck250b   100
cw_ckbb  ck250b    rail_vss 100f
cw_ckbba ck250bb_d rail_vss 100f
rw_ckbb  ck250bb_d ck250bb  100
cw_ckbbb ck250bb   rail_vss 100f

* logic clocks to the pins, 200 um each (wire estimate), and their logic inputs
cw_c250a clk250_d rail_vss 20f
rw_c250  clk250_d clk250   20
cw_c250b clk250   rail_vss 20f
cw_c125a clk125_d rail_vss 20f
rw_c125  clk125_d clk125   20
cw_c125b clk125   rail_vss 20f
cl_clk250 clk250 0 20f
cl_clk125 clk125 0 20f

* ------------------------------------------------------------------------------
* SEG inputs
* ------------------------------------------------------------------------------

* Every segment carries the bits 1010 in each quarter-rate period, so slots 0
* and 2 are high at the pads and slots 1 and 3 low, at full swing. Streams 0
* and 2 sit on seg_one, streams 1 and 3 on seg_zero, in both halves.
vseg_one  seg_one  0 {vdd}
vseg_zero seg_zero 0 0

* measured segment: one driver and 20 fF of route per bit
rseg0 seg_one  s0 1k
rseg1 seg_one  s1 1k
rseg2 seg_zero s2 1k
rseg3 seg_zero s3 1k
rseg4 seg_one  s4 1k
rseg5 seg_one  s5 1k
rseg6 seg_zero s6 1k
rseg7 seg_zero s7 1k
cw_s0 s0 0 20f
cw_s1 s1 0 20f
cw_s2 s2 0 20f
cw_s3 s3 0 20f
cw_s4 s4 0 20f
cw_s5 s5 0 20f
cw_s6 s6 0 20f
cw_s7 s7 0 20f

* other seven segments: seven drivers and routes in parallel per bit
rrest0 seg_one  r0 {1k/7}
rrest1 seg_one  r1 {1k/7}
rrest2 seg_zero r2 {1k/7}
rrest3 seg_zero r3 {1k/7}
rrest4 seg_one  r4 {1k/7}
rrest5 seg_one  r5 {1k/7}
rrest6 seg_zero r6 {1k/7}
rrest7 seg_zero r7 {1k/7}
cw_r0 r0 0 140f
cw_r1 r1 0 140f
cw_r2 r2 0 140f
cw_r3 r3 0 140f
cw_r4 r4 0 140f
cw_r5 r5 0 140f
cw_r6 r6 0 140f
cw_r7 r7 0 140f

* ------------------------------------------------------------------------------
* Segments
* ------------------------------------------------------------------------------

* T0 is measured in full from its latch muxes to its legs.
xst0 s0 s1 s2 s3 s4 s5 s6 s7 ck250a ck250ab ck250b ck250bb
+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp_t0 txn_t0 rail_vdd rail_vss segment weight=32

* The other seven segments share one chain of seven-fold cells up to the
* predriver outputs, which is exact for identical cells carrying identical
* bits. Every leg gate carries 33 units with its dummies, so the shared
* predriver output feeds the seven legs of their own weights. The chain draws
* the mismatch of one cell, not the average of seven, so it overstates the
* mismatch that reaches the pads.
xrclk ck250a ck250ab ck250b ck250bb rla rlab rlb rlbb rail_vdd rail_vss segment_clocks copies=7

xrmux0 r0 r1 rla rlab rla rlab ry0 rail_vdd rail_vss mux2_latch m=7
xrmux1 r2 r3 rla rlab rla rlab ry1 rail_vdd rail_vss mux2_latch m=7
xrmux2 r4 r5 rla rlab rlb rlbb ry2 rail_vdd rail_vss mux2_latch m=7
xrmux3 r6 r7 rla rlab rlb rlbb ry3 rail_vdd rail_vss mux2_latch m=7
cw_ry0 ry0 rail_vss 42f
cw_ry1 ry1 rail_vss 42f
cw_ry2 ry2 rail_vss 42f
cw_ry3 ry3 rail_vss 42f

xrser ry0 ry1 ry2 ry3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 rq rqb rail_vdd rail_vss ser4 m=7
cw_rq  rq  rail_vss 21f
cw_rqb rqb rail_vss 21f

xrprep rq  rgp rail_vdd rail_vss predrv m=7
xrpren rqb rgn rail_vdd rail_vss predrv m=7
cw_rgp rgp rail_vss 56f
cw_rgn rgn rail_vss 56f

xlegp_b0 rgp txp_b0 rail_vdd rail_vss sst_leg weight=1
xlegp_b1 rgp txp_b1 rail_vdd rail_vss sst_leg weight=2
xlegp_b2 rgp txp_b2 rail_vdd rail_vss sst_leg weight=4
xlegp_b3 rgp txp_b3 rail_vdd rail_vss sst_leg weight=8
xlegp_b4 rgp txp_b4 rail_vdd rail_vss sst_leg weight=16
xlegp_t1 rgp txp_t1 rail_vdd rail_vss sst_leg weight=32
xlegp_t2 rgp txp_t2 rail_vdd rail_vss sst_leg weight=32
xlegn_b0 rgn txn_b0 rail_vdd rail_vss sst_leg weight=1
xlegn_b1 rgn txn_b1 rail_vdd rail_vss sst_leg weight=2
xlegn_b2 rgn txn_b2 rail_vdd rail_vss sst_leg weight=4
xlegn_b3 rgn txn_b3 rail_vdd rail_vss sst_leg weight=8
xlegn_b4 rgn txn_b4 rail_vdd rail_vss sst_leg weight=16
xlegn_t1 rgn txn_t1 rail_vdd rail_vss sst_leg weight=32
xlegn_t2 rgn txn_t2 rail_vdd rail_vss sst_leg weight=32

* leg outputs to the pads, 60 um of wide bus each (wire estimate)
rw_txp_b0 txp_b0 txp 0.5
rw_txp_b1 txp_b1 txp 0.5
rw_txp_b2 txp_b2 txp 0.5
rw_txp_b3 txp_b3 txp 0.5
rw_txp_b4 txp_b4 txp 0.5
rw_txp_t0 txp_t0 txp 0.5
rw_txp_t1 txp_t1 txp 0.5
rw_txp_t2 txp_t2 txp 0.5
rw_txn_b0 txn_b0 txn 0.5
rw_txn_b1 txn_b1 txn 0.5
rw_txn_b2 txn_b2 txn 0.5
rw_txn_b3 txn_b3 txn 0.5
rw_txn_b4 txn_b4 txn 0.5
rw_txn_t0 txn_t0 txn 0.5
rw_txn_t1 txn_t1 txn 0.5
rw_txn_t2 txn_t2 txn 0.5
cw_txp txp rail_vss 40f
cw_txn txn rail_vss 40f

* ------------------------------------------------------------------------------
* Pads and termination
* ------------------------------------------------------------------------------

xpadp txp rail_vdd rail_vss pad_esd
xpadn txn rail_vdd rail_vss pad_esd
rterm txp txn 100

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options klu

* The phases start low, which selects no slot, so xq and xb of each ser4 are a
* latch held only by its keepers. The operating point is steered to one state
* of each, because with mismatch at fast it could fail to find either.
.nodeset v(xst0.xser.xq)=0 v(xst0.xser.xb)=1.8 v(xrser.xq)=0 v(xrser.xb)=1.8

.control
set num_threads=1
save v(txp) v(txn) v(rail_vdd) v(rail_vss) v(p0) v(p1) v(p2) v(p3)

* A transient that stops early keeps its partial waveform, so the run is
* voided here before anything is written.
let tend = 0
tran 10p 15n
let tend = time[length(time)-1]
if tend < 14.99e-9
  echo "error: slots transient stopped at $&tend s"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata slots_wave.txt v(txp) v(txn) v(rail_vdd) v(rail_vss) v(p0) v(p1) v(p2) v(p3)
quit 0
.endc

.end
