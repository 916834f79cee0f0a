* ------------------------------------------------------------------------------
* segment.spice       one DAC segment, latch muxes to legs
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Local 250 MHz clocks
* ------------------------------------------------------------------------------

* A bench may stand in for several identical segments with one copy, copies=N,
* which scales every device and wire of it.
.subckt segment_clocks CK250A CK250AB CK250B CK250BB CKA CKAB CKB CKBB VDD VSS copies=1
* ck250buf drives each local net from the other line of its pair, which adds
* one gate to the path and keeps the polarity.
xbufa CK250A CK250AB cka_d ckab_d VDD VSS ck250buf m={copies}
xbufb CK250B CK250BB ckb_d ckbb_d VDD VSS ck250buf m={copies}

* local route to the latch muxes, 150 um each (wire estimate)
cw_ckaa  cka_d  VSS {15f*copies}
rw_cka   cka_d  CKA  {15/copies}
cw_ckab  CKA    VSS {15f*copies}
cw_ckaba ckab_d VSS {15f*copies}
rw_ckab  ckab_d CKAB {15/copies}
cw_ckabb CKAB   VSS {15f*copies}
cw_ckba  ckb_d  VSS {15f*copies}
rw_ckb   ckb_d  CKB  {15/copies}
cw_ckbb  CKB    VSS {15f*copies}
cw_ckbba ckbb_d VSS {15f*copies}
rw_ckbb  ckbb_d CKBB {15/copies}
cw_ckbbb CKBB   VSS {15f*copies}

* the four capture pins that the select nets lack
xload CKB CKBB VDD VSS ck250load m={copies}
.ends segment_clocks

* ------------------------------------------------------------------------------
* Segment
* ------------------------------------------------------------------------------

.subckt segment S0 S1 S2 S3 S4 S5 S6 S7 CK250A CK250AB CK250B CK250BB
+ P0 P1 P2 P3 PB0 PB1 PB2 PB3 TXP TXN VDD VSS weight=32

xclk CK250A CK250AB CK250B CK250BB cka ckab ckb ckbb VDD VSS segment_clocks

* ------------------------------------------------------------------------------
* 2:1 latch muxes
* ------------------------------------------------------------------------------

* Every mux captures on CK250A. Streams 2 and 3 select on CK250B, so their
* data reaches ser4 half a quarter-rate cycle after streams 0 and 1.
xmux0 S0 S1 cka ckab cka ckab y0 VDD VSS mux2_latch
xmux1 S2 S3 cka ckab cka ckab y1 VDD VSS mux2_latch
xmux2 S4 S5 cka ckab ckb ckbb y2 VDD VSS mux2_latch
xmux3 S6 S7 cka ckab ckb ckbb y3 VDD VSS mux2_latch

* mux outputs to ser4, 40 um each (wire estimate)
cw_y0 y0 VSS 6f
cw_y1 y1 VSS 6f
cw_y2 y2 VSS 6f
cw_y3 y3 VSS 6f

* ------------------------------------------------------------------------------
* 4:1 serialiser
* ------------------------------------------------------------------------------

xser y0 y1 y2 y3 P0 P1 P2 P3 PB0 PB1 PB2 PB3 q qb VDD VSS ser4

* ser4 outputs to the predrivers, 20 um each (wire estimate)
cw_q  q  VSS 3f
cw_qb qb VSS 3f

* ------------------------------------------------------------------------------
* Predrivers and legs
* ------------------------------------------------------------------------------

xprep q  gp VDD VSS predrv
xpren qb gn VDD VSS predrv

* predriver to leg gate, 30 um of wide strap each (wire estimate)
cw_gp gp VSS 8f
cw_gn gn VSS 8f

xlegp gp TXP VDD VSS sst_leg weight={weight}
xlegn gn TXN VDD VSS sst_leg weight={weight}

.ends segment
