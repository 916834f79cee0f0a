rail_clocks: supply current of the lane's clocks, dividers, latch muxes and serialisers
* ------------------------------------------------------------------------------
* rail_clocks.sp              clock and serialiser supply current
* ------------------------------------------------------------------------------
* Run by benches/rail.py in its run folder, which holds the corner's
* header.spice and the leaf cells in cells.spice. Project files are found
* through the run folder's sourcepath.

.include header.spice
.include cells.spice
.include spice/segment.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* vclk feeds the blocks whose current is measured. The predrivers and legs that
* load the serialisers sit on vload, because the rail bench runs its own.
vclk  clk_vdd  0 {vdd}
vload load_vdd 0 {vdd}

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

xcb0 ck0_in   ck0_b   clk_vdd 0 clkbuf
xcb1 ck90_in  ck90_b  clk_vdd 0 clkbuf
xcb2 ck180_in ck180_b clk_vdd 0 clkbuf
xcb3 ck270_in ck270_b clk_vdd 0 clkbuf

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

xpg ck0 ck90 ck180 ck270 p0_d p1_d p2_d p3_d pb0_d pb1_d pb2_d pb3_d clk_vdd 0 pulse_gen

xdiv  rst_n ck0  ck180 ck250a_d ck250ab_d ck250b_d ck250bb_d clk250_d clk125_d clk_vdd 0 div2
xdivd rst_n ck90 ck270 dum_a    dum_ab    dum_b    dum_bb    dum_250  dum_125  clk_vdd 0 div2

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
* SEG inputs
* ------------------------------------------------------------------------------

* Streams 0 and 2 carry ones and streams 1 and 3 zeros, so every ser4 output
* toggles at every unit interval, as under the rail bench's pattern, and the
* latch muxes hold still.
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
* Local clocks, latch muxes and serialisers of the eight segments
* ------------------------------------------------------------------------------

xclk ck250a ck250ab ck250b ck250bb la lab lb lbb clk_vdd 0 segment_clocks

xmux0 s0 s1 la lab la lab y0 clk_vdd 0 mux2_latch
xmux1 s2 s3 la lab la lab y1 clk_vdd 0 mux2_latch
xmux2 s4 s5 la lab lb lbb y2 clk_vdd 0 mux2_latch
xmux3 s6 s7 la lab lb lbb y3 clk_vdd 0 mux2_latch
cw_y0 y0 0 6f
cw_y1 y1 0 6f
cw_y2 y2 0 6f
cw_y3 y3 0 6f

xser y0 y1 y2 y3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb clk_vdd 0 ser4
cw_q  q  0 3f
cw_qb qb 0 3f

* The other seven segments share one chain of seven-fold cells, which is exact
* for identical cells carrying identical bits.
xrclk ck250a ck250ab ck250b ck250bb rla rlab rlb rlbb clk_vdd 0 segment_clocks copies=7

xrmux0 r0 r1 rla rlab rla rlab ry0 clk_vdd 0 mux2_latch m=7
xrmux1 r2 r3 rla rlab rla rlab ry1 clk_vdd 0 mux2_latch m=7
xrmux2 r4 r5 rla rlab rlb rlbb ry2 clk_vdd 0 mux2_latch m=7
xrmux3 r6 r7 rla rlab rlb rlbb ry3 clk_vdd 0 mux2_latch m=7
cw_ry0 ry0 0 42f
cw_ry1 ry1 0 42f
cw_ry2 ry2 0 42f
cw_ry3 ry3 0 42f

xrser ry0 ry1 ry2 ry3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 rq rqb clk_vdd 0 ser4 m=7
cw_rq  rq  0 21f
cw_rqb rqb 0 21f

* ------------------------------------------------------------------------------
* Predriver and leg loads on vload
* ------------------------------------------------------------------------------

xprep  q   gp  load_vdd 0 predrv
xpren  qb  gn  load_vdd 0 predrv
xrprep rq  rgp load_vdd 0 predrv m=7
xrpren rqb rgn load_vdd 0 predrv m=7
cw_gp  gp  0 8f
cw_gn  gn  0 8f
cw_rgp rgp 0 56f
cw_rgn rgn 0 56f

* Every leg gate carries 33 slices with its dummies, so legs of weight 32 load
* the predrivers exactly as the lane's legs of every weight do.
xlegp  gp  padp  load_vdd 0 sst_leg weight=32
xlegn  gn  padn  load_vdd 0 sst_leg weight=32
xrlegp rgp rpadp load_vdd 0 sst_leg weight=32 m=7
xrlegn rgn rpadn load_vdd 0 sst_leg weight=32 m=7
rterm  padp  padn  100
rrterm rpadp rpadn {100/7}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options klu

.control
set num_threads=1
save i(vclk) v(q)

* A transient that stops early keeps its partial waveform, so the run is
* voided here before anything is written.
let tend = 0
tran 10p 24n
let tend = time[length(time)-1]
if tend < 23.99e-9
  echo "error: rail_clocks transient stopped at $&tend s"
  quit 1
end

set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata rail_clocks_wave.txt i(vclk) v(q)
quit 0
.endc

.end
