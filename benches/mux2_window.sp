mux2_window: mux2_latch capture window, read windows and clock to Y
* ------------------------------------------------------------------------------
* mux2_window.sp              mux2_latch capture and read-window timing
* ------------------------------------------------------------------------------

.include build/xschem/mux2_latch.spice
.include build/xschem/ser4.spice
.include build/xschem/ck250buf.spice
.include build/xschem/ck250load.spice
.include spice/segment.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd    = 1.8
.param tck    = 4n
.param period = 4n
.param cedge  = 80p

* ------------------------------------------------------------------------------
* Clock tree
* ------------------------------------------------------------------------------

* Extracted clock pins of mux2_latch. The run measures its own and stops when
* they differ from these by more than 10 %.
.param pin_ckc  = 13.1f
.param pin_ckcb = 14.0f
.param pin_cks  = 9.1f
.param pin_cksb = 9.2f

* div2 output stage and 1 mm line (wire estimate)
.param rdiv2    = 100
.param line_end = 100f
.param rline    = 100

* pins of one segment's cells: 4 CKC and 2 CKS on local A, 2 CKS on local B,
* complements alike
.param seg_a  = {4*pin_ckc  + 2*pin_cks}
.param seg_ab = {4*pin_ckcb + 2*pin_cksb}
.param seg_b  = {2*pin_cks}
.param seg_bb = {2*pin_cksb}

.csparam pinckc  = {pin_ckc*1e15}
.csparam pinckcb = {pin_ckcb*1e15}
.csparam pincks  = {pin_cks*1e15}
.csparam pincksb = {pin_cksb*1e15}
.csparam sega    = {seg_a*1e15}
.csparam segab   = {seg_ab*1e15}
.csparam segb    = {seg_b*1e15}
.csparam segbb   = {seg_bb*1e15}

* ------------------------------------------------------------------------------
* Supply and clocks
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* CK250A crosses mid-rail at tck + n*period at div2, CK250B 1 ns later
vckc   ckcsrc   0 pulse(0 {vdd} {tck-cedge/2}    {cedge} {cedge} {period/2-cedge} {period})
vckcb  ckcbsrc  0 pulse({vdd} 0 {tck-cedge/2}    {cedge} {cedge} {period/2-cedge} {period})
vcks   ckssrc   0 pulse(0 {vdd} {tck+1n-cedge/2} {cedge} {cedge} {period/2-cedge} {period})
vcksb  cksbsrc  0 pulse({vdd} 0 {tck+1n-cedge/2} {cedge} {cedge} {period/2-cedge} {period})

* div2 output stage and 1 mm line
rckcd   ckcsrc   ckcdiv   {rdiv2}
rckcbd  ckcbsrc  ckcbdiv  {rdiv2}
rcksd   ckssrc   cksdiv   {rdiv2}
rcksbd  cksbsrc  cksbdiv  {rdiv2}
cckcd   ckcdiv   0 {line_end}
cckcbd  ckcbdiv  0 {line_end}
ccksd   cksdiv   0 {line_end}
ccksbd  cksbdiv  0 {line_end}
rckcl   ckcdiv   ckcline  {rline}
rckcbl  ckcbdiv  ckcbline {rline}
rcksl   cksdiv   cksline  {rline}
rcksbl  cksbdiv  cksbline {rline}
cckcl   ckcline  0 {line_end}
cckcbl  ckcbline 0 {line_end}
ccksl   cksline  0 {line_end}
ccksbl  cksbline 0 {line_end}

* The seven other segments' local clocks sit with this one at the far end of
* each line, which is the slowest arrangement. Their pins are lumped from the
* pin count.
xother ckcline ckcbline cksline cksbline oa oab ob obb vdd 0 segment_clocks copies=7
coa  oa  0 {7*seg_a}
coab oab 0 {7*seg_ab}
cob  ob  0 {7*seg_b}
cobb obb 0 {7*seg_bb}

* this segment's local clocks, route and dummy, as in the lane
xlocal ckcline ckcbline cksline cksbline ckc ckcb cks cksb vdd 0 segment_clocks

* pin current sensors on one delayed cell
vickc  ckc  ckc_pin  0
vickcb ckcb ckcb_pin 0
vicks  cks  cks_pin  0
vicksb cksb cksb_pin 0

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------

* A toggles once a cycle and B is its complement. Each edge is set at its
* nominal offset from the CKC edge at the pins, shifted by the clock tree's
* delay less the data buffer's at typical, and the measured offsets are used.
* Two cycles of each offset give both polarities. The setup cycles come
* first, from 500 ps down to 30 ps in steps of 15 ps below 300 ps, and must
* capture the new value. The hold cycles follow, from 500 ps after the edge
* to 240 ps before it, and must capture the old one.
.param lag  = -35p
.param ramp = 40p
.func edge(k, offset) {12n + k*4n + offset + lag}
vadata araw 0 pwl(0 0
+ {edge(0,-500p)-ramp} 0      {edge(0,-500p)+ramp} {vdd}
+ {edge(1,-500p)-ramp} {vdd}  {edge(1,-500p)+ramp} 0
+ {edge(2,-420p)-ramp} 0      {edge(2,-420p)+ramp} {vdd}
+ {edge(3,-420p)-ramp} {vdd}  {edge(3,-420p)+ramp} 0
+ {edge(4,-360p)-ramp} 0      {edge(4,-360p)+ramp} {vdd}
+ {edge(5,-360p)-ramp} {vdd}  {edge(5,-360p)+ramp} 0
+ {edge(6,-300p)-ramp} 0      {edge(6,-300p)+ramp} {vdd}
+ {edge(7,-300p)-ramp} {vdd}  {edge(7,-300p)+ramp} 0
+ {edge(8,-285p)-ramp} 0      {edge(8,-285p)+ramp} {vdd}
+ {edge(9,-285p)-ramp} {vdd}  {edge(9,-285p)+ramp} 0
+ {edge(10,-270p)-ramp} 0      {edge(10,-270p)+ramp} {vdd}
+ {edge(11,-270p)-ramp} {vdd}  {edge(11,-270p)+ramp} 0
+ {edge(12,-255p)-ramp} 0      {edge(12,-255p)+ramp} {vdd}
+ {edge(13,-255p)-ramp} {vdd}  {edge(13,-255p)+ramp} 0
+ {edge(14,-240p)-ramp} 0      {edge(14,-240p)+ramp} {vdd}
+ {edge(15,-240p)-ramp} {vdd}  {edge(15,-240p)+ramp} 0
+ {edge(16,-225p)-ramp} 0      {edge(16,-225p)+ramp} {vdd}
+ {edge(17,-225p)-ramp} {vdd}  {edge(17,-225p)+ramp} 0
+ {edge(18,-210p)-ramp} 0      {edge(18,-210p)+ramp} {vdd}
+ {edge(19,-210p)-ramp} {vdd}  {edge(19,-210p)+ramp} 0
+ {edge(20,-195p)-ramp} 0      {edge(20,-195p)+ramp} {vdd}
+ {edge(21,-195p)-ramp} {vdd}  {edge(21,-195p)+ramp} 0
+ {edge(22,-180p)-ramp} 0      {edge(22,-180p)+ramp} {vdd}
+ {edge(23,-180p)-ramp} {vdd}  {edge(23,-180p)+ramp} 0
+ {edge(24,-165p)-ramp} 0      {edge(24,-165p)+ramp} {vdd}
+ {edge(25,-165p)-ramp} {vdd}  {edge(25,-165p)+ramp} 0
+ {edge(26,-150p)-ramp} 0      {edge(26,-150p)+ramp} {vdd}
+ {edge(27,-150p)-ramp} {vdd}  {edge(27,-150p)+ramp} 0
+ {edge(28,-135p)-ramp} 0      {edge(28,-135p)+ramp} {vdd}
+ {edge(29,-135p)-ramp} {vdd}  {edge(29,-135p)+ramp} 0
+ {edge(30,-120p)-ramp} 0      {edge(30,-120p)+ramp} {vdd}
+ {edge(31,-120p)-ramp} {vdd}  {edge(31,-120p)+ramp} 0
+ {edge(32,-105p)-ramp} 0      {edge(32,-105p)+ramp} {vdd}
+ {edge(33,-105p)-ramp} {vdd}  {edge(33,-105p)+ramp} 0
+ {edge(34,-90p)-ramp} 0      {edge(34,-90p)+ramp} {vdd}
+ {edge(35,-90p)-ramp} {vdd}  {edge(35,-90p)+ramp} 0
+ {edge(36,-75p)-ramp} 0      {edge(36,-75p)+ramp} {vdd}
+ {edge(37,-75p)-ramp} {vdd}  {edge(37,-75p)+ramp} 0
+ {edge(38,-60p)-ramp} 0      {edge(38,-60p)+ramp} {vdd}
+ {edge(39,-60p)-ramp} {vdd}  {edge(39,-60p)+ramp} 0
+ {edge(40,-45p)-ramp} 0      {edge(40,-45p)+ramp} {vdd}
+ {edge(41,-45p)-ramp} {vdd}  {edge(41,-45p)+ramp} 0
+ {edge(42,-30p)-ramp} 0      {edge(42,-30p)+ramp} {vdd}
+ {edge(43,-30p)-ramp} {vdd}  {edge(43,-30p)+ramp} 0
+ {edge(44,500p)-ramp} 0      {edge(44,500p)+ramp} {vdd}
+ {edge(45,500p)-ramp} {vdd}  {edge(45,500p)+ramp} 0
+ {edge(46,300p)-ramp} 0      {edge(46,300p)+ramp} {vdd}
+ {edge(47,300p)-ramp} {vdd}  {edge(47,300p)+ramp} 0
+ {edge(48,150p)-ramp} 0      {edge(48,150p)+ramp} {vdd}
+ {edge(49,150p)-ramp} {vdd}  {edge(49,150p)+ramp} 0
+ {edge(50,75p)-ramp} 0      {edge(50,75p)+ramp} {vdd}
+ {edge(51,75p)-ramp} {vdd}  {edge(51,75p)+ramp} 0
+ {edge(52,30p)-ramp} 0      {edge(52,30p)+ramp} {vdd}
+ {edge(53,30p)-ramp} {vdd}  {edge(53,30p)+ramp} 0
+ {edge(54,15p)-ramp} 0      {edge(54,15p)+ramp} {vdd}
+ {edge(55,15p)-ramp} {vdd}  {edge(55,15p)+ramp} 0
+ {edge(56,0p)-ramp} 0      {edge(56,0p)+ramp} {vdd}
+ {edge(57,0p)-ramp} {vdd}  {edge(57,0p)+ramp} 0
+ {edge(58,-15p)-ramp} 0      {edge(58,-15p)+ramp} {vdd}
+ {edge(59,-15p)-ramp} {vdd}  {edge(59,-15p)+ramp} 0
+ {edge(60,-30p)-ramp} 0      {edge(60,-30p)+ramp} {vdd}
+ {edge(61,-30p)-ramp} {vdd}  {edge(61,-30p)+ramp} 0
+ {edge(62,-45p)-ramp} 0      {edge(62,-45p)+ramp} {vdd}
+ {edge(63,-45p)-ramp} {vdd}  {edge(63,-45p)+ramp} 0
+ {edge(64,-60p)-ramp} 0      {edge(64,-60p)+ramp} {vdd}
+ {edge(65,-60p)-ramp} {vdd}  {edge(65,-60p)+ramp} 0
+ {edge(66,-75p)-ramp} 0      {edge(66,-75p)+ramp} {vdd}
+ {edge(67,-75p)-ramp} {vdd}  {edge(67,-75p)+ramp} 0
+ {edge(68,-90p)-ramp} 0      {edge(68,-90p)+ramp} {vdd}
+ {edge(69,-90p)-ramp} {vdd}  {edge(69,-90p)+ramp} 0
+ {edge(70,-105p)-ramp} 0      {edge(70,-105p)+ramp} {vdd}
+ {edge(71,-105p)-ramp} {vdd}  {edge(71,-105p)+ramp} 0
+ {edge(72,-120p)-ramp} 0      {edge(72,-120p)+ramp} {vdd}
+ {edge(73,-120p)-ramp} {vdd}  {edge(73,-120p)+ramp} 0
+ {edge(74,-135p)-ramp} 0      {edge(74,-135p)+ramp} {vdd}
+ {edge(75,-135p)-ramp} {vdd}  {edge(75,-135p)+ramp} 0
+ {edge(76,-150p)-ramp} 0      {edge(76,-150p)+ramp} {vdd}
+ {edge(77,-150p)-ramp} {vdd}  {edge(77,-150p)+ramp} 0
+ {edge(78,-165p)-ramp} 0      {edge(78,-165p)+ramp} {vdd}
+ {edge(79,-165p)-ramp} {vdd}  {edge(79,-165p)+ramp} 0
+ {edge(80,-180p)-ramp} 0      {edge(80,-180p)+ramp} {vdd}
+ {edge(81,-180p)-ramp} {vdd}  {edge(81,-180p)+ramp} 0
+ {edge(82,-195p)-ramp} 0      {edge(82,-195p)+ramp} {vdd}
+ {edge(83,-195p)-ramp} {vdd}  {edge(83,-195p)+ramp} 0
+ {edge(84,-210p)-ramp} 0      {edge(84,-210p)+ramp} {vdd}
+ {edge(85,-210p)-ramp} {vdd}  {edge(85,-210p)+ramp} 0
+ {edge(86,-225p)-ramp} 0      {edge(86,-225p)+ramp} {vdd}
+ {edge(87,-225p)-ramp} {vdd}  {edge(87,-225p)+ramp} 0
+ {edge(88,-240p)-ramp} 0      {edge(88,-240p)+ramp} {vdd}
+ {edge(89,-240p)-ramp} {vdd}  {edge(89,-240p)+ramp} 0)
vbdata braw 0 pwl(0 {vdd}
+ {edge(0,-500p)-ramp} {vdd}  {edge(0,-500p)+ramp} 0
+ {edge(1,-500p)-ramp} 0      {edge(1,-500p)+ramp} {vdd}
+ {edge(2,-420p)-ramp} {vdd}  {edge(2,-420p)+ramp} 0
+ {edge(3,-420p)-ramp} 0      {edge(3,-420p)+ramp} {vdd}
+ {edge(4,-360p)-ramp} {vdd}  {edge(4,-360p)+ramp} 0
+ {edge(5,-360p)-ramp} 0      {edge(5,-360p)+ramp} {vdd}
+ {edge(6,-300p)-ramp} {vdd}  {edge(6,-300p)+ramp} 0
+ {edge(7,-300p)-ramp} 0      {edge(7,-300p)+ramp} {vdd}
+ {edge(8,-285p)-ramp} {vdd}  {edge(8,-285p)+ramp} 0
+ {edge(9,-285p)-ramp} 0      {edge(9,-285p)+ramp} {vdd}
+ {edge(10,-270p)-ramp} {vdd}  {edge(10,-270p)+ramp} 0
+ {edge(11,-270p)-ramp} 0      {edge(11,-270p)+ramp} {vdd}
+ {edge(12,-255p)-ramp} {vdd}  {edge(12,-255p)+ramp} 0
+ {edge(13,-255p)-ramp} 0      {edge(13,-255p)+ramp} {vdd}
+ {edge(14,-240p)-ramp} {vdd}  {edge(14,-240p)+ramp} 0
+ {edge(15,-240p)-ramp} 0      {edge(15,-240p)+ramp} {vdd}
+ {edge(16,-225p)-ramp} {vdd}  {edge(16,-225p)+ramp} 0
+ {edge(17,-225p)-ramp} 0      {edge(17,-225p)+ramp} {vdd}
+ {edge(18,-210p)-ramp} {vdd}  {edge(18,-210p)+ramp} 0
+ {edge(19,-210p)-ramp} 0      {edge(19,-210p)+ramp} {vdd}
+ {edge(20,-195p)-ramp} {vdd}  {edge(20,-195p)+ramp} 0
+ {edge(21,-195p)-ramp} 0      {edge(21,-195p)+ramp} {vdd}
+ {edge(22,-180p)-ramp} {vdd}  {edge(22,-180p)+ramp} 0
+ {edge(23,-180p)-ramp} 0      {edge(23,-180p)+ramp} {vdd}
+ {edge(24,-165p)-ramp} {vdd}  {edge(24,-165p)+ramp} 0
+ {edge(25,-165p)-ramp} 0      {edge(25,-165p)+ramp} {vdd}
+ {edge(26,-150p)-ramp} {vdd}  {edge(26,-150p)+ramp} 0
+ {edge(27,-150p)-ramp} 0      {edge(27,-150p)+ramp} {vdd}
+ {edge(28,-135p)-ramp} {vdd}  {edge(28,-135p)+ramp} 0
+ {edge(29,-135p)-ramp} 0      {edge(29,-135p)+ramp} {vdd}
+ {edge(30,-120p)-ramp} {vdd}  {edge(30,-120p)+ramp} 0
+ {edge(31,-120p)-ramp} 0      {edge(31,-120p)+ramp} {vdd}
+ {edge(32,-105p)-ramp} {vdd}  {edge(32,-105p)+ramp} 0
+ {edge(33,-105p)-ramp} 0      {edge(33,-105p)+ramp} {vdd}
+ {edge(34,-90p)-ramp} {vdd}  {edge(34,-90p)+ramp} 0
+ {edge(35,-90p)-ramp} 0      {edge(35,-90p)+ramp} {vdd}
+ {edge(36,-75p)-ramp} {vdd}  {edge(36,-75p)+ramp} 0
+ {edge(37,-75p)-ramp} 0      {edge(37,-75p)+ramp} {vdd}
+ {edge(38,-60p)-ramp} {vdd}  {edge(38,-60p)+ramp} 0
+ {edge(39,-60p)-ramp} 0      {edge(39,-60p)+ramp} {vdd}
+ {edge(40,-45p)-ramp} {vdd}  {edge(40,-45p)+ramp} 0
+ {edge(41,-45p)-ramp} 0      {edge(41,-45p)+ramp} {vdd}
+ {edge(42,-30p)-ramp} {vdd}  {edge(42,-30p)+ramp} 0
+ {edge(43,-30p)-ramp} 0      {edge(43,-30p)+ramp} {vdd}
+ {edge(44,500p)-ramp} {vdd}  {edge(44,500p)+ramp} 0
+ {edge(45,500p)-ramp} 0      {edge(45,500p)+ramp} {vdd}
+ {edge(46,300p)-ramp} {vdd}  {edge(46,300p)+ramp} 0
+ {edge(47,300p)-ramp} 0      {edge(47,300p)+ramp} {vdd}
+ {edge(48,150p)-ramp} {vdd}  {edge(48,150p)+ramp} 0
+ {edge(49,150p)-ramp} 0      {edge(49,150p)+ramp} {vdd}
+ {edge(50,75p)-ramp} {vdd}  {edge(50,75p)+ramp} 0
+ {edge(51,75p)-ramp} 0      {edge(51,75p)+ramp} {vdd}
+ {edge(52,30p)-ramp} {vdd}  {edge(52,30p)+ramp} 0
+ {edge(53,30p)-ramp} 0      {edge(53,30p)+ramp} {vdd}
+ {edge(54,15p)-ramp} {vdd}  {edge(54,15p)+ramp} 0
+ {edge(55,15p)-ramp} 0      {edge(55,15p)+ramp} {vdd}
+ {edge(56,0p)-ramp} {vdd}  {edge(56,0p)+ramp} 0
+ {edge(57,0p)-ramp} 0      {edge(57,0p)+ramp} {vdd}
+ {edge(58,-15p)-ramp} {vdd}  {edge(58,-15p)+ramp} 0
+ {edge(59,-15p)-ramp} 0      {edge(59,-15p)+ramp} {vdd}
+ {edge(60,-30p)-ramp} {vdd}  {edge(60,-30p)+ramp} 0
+ {edge(61,-30p)-ramp} 0      {edge(61,-30p)+ramp} {vdd}
+ {edge(62,-45p)-ramp} {vdd}  {edge(62,-45p)+ramp} 0
+ {edge(63,-45p)-ramp} 0      {edge(63,-45p)+ramp} {vdd}
+ {edge(64,-60p)-ramp} {vdd}  {edge(64,-60p)+ramp} 0
+ {edge(65,-60p)-ramp} 0      {edge(65,-60p)+ramp} {vdd}
+ {edge(66,-75p)-ramp} {vdd}  {edge(66,-75p)+ramp} 0
+ {edge(67,-75p)-ramp} 0      {edge(67,-75p)+ramp} {vdd}
+ {edge(68,-90p)-ramp} {vdd}  {edge(68,-90p)+ramp} 0
+ {edge(69,-90p)-ramp} 0      {edge(69,-90p)+ramp} {vdd}
+ {edge(70,-105p)-ramp} {vdd}  {edge(70,-105p)+ramp} 0
+ {edge(71,-105p)-ramp} 0      {edge(71,-105p)+ramp} {vdd}
+ {edge(72,-120p)-ramp} {vdd}  {edge(72,-120p)+ramp} 0
+ {edge(73,-120p)-ramp} 0      {edge(73,-120p)+ramp} {vdd}
+ {edge(74,-135p)-ramp} {vdd}  {edge(74,-135p)+ramp} 0
+ {edge(75,-135p)-ramp} 0      {edge(75,-135p)+ramp} {vdd}
+ {edge(76,-150p)-ramp} {vdd}  {edge(76,-150p)+ramp} 0
+ {edge(77,-150p)-ramp} 0      {edge(77,-150p)+ramp} {vdd}
+ {edge(78,-165p)-ramp} {vdd}  {edge(78,-165p)+ramp} 0
+ {edge(79,-165p)-ramp} 0      {edge(79,-165p)+ramp} {vdd}
+ {edge(80,-180p)-ramp} {vdd}  {edge(80,-180p)+ramp} 0
+ {edge(81,-180p)-ramp} 0      {edge(81,-180p)+ramp} {vdd}
+ {edge(82,-195p)-ramp} {vdd}  {edge(82,-195p)+ramp} 0
+ {edge(83,-195p)-ramp} 0      {edge(83,-195p)+ramp} {vdd}
+ {edge(84,-210p)-ramp} {vdd}  {edge(84,-210p)+ramp} 0
+ {edge(85,-210p)-ramp} 0      {edge(85,-210p)+ramp} {vdd}
+ {edge(86,-225p)-ramp} {vdd}  {edge(86,-225p)+ramp} 0
+ {edge(87,-225p)-ramp} 0      {edge(87,-225p)+ramp} {vdd}
+ {edge(88,-240p)-ramp} {vdd}  {edge(88,-240p)+ramp} 0
+ {edge(89,-240p)-ramp} 0      {edge(89,-240p)+ramp} {vdd})

* The follow cells take A on both inputs, so Y moves at every capture edge
* and the full path from CKC through the A flip-flop is timed.
xbufa  araw 0 0 vdd vdd a  sky130_fd_sc_hd__buf_1
xbufb  braw 0 0 vdd vdd b  sky130_fd_sc_hd__buf_1
xbufa2 araw 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_1
xbufb2 braw 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_1
xbufa3 araw 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_1
xbufb3 araw 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_1
xbufa4 araw 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_1
xbufb4 araw 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Cells and loads
* ------------------------------------------------------------------------------

xsame           a  b  ckc     ckcb     ckc     ckcb     y  vdd 0 mux2_latch
xdelayed        a2 b2 ckc_pin ckcb_pin cks_pin cksb_pin y2 vdd 0 mux2_latch
xsamefollow     a3 b3 ckc     ckcb     ckc     ckcb     y3 vdd 0 mux2_latch
xdelayedfollow  a4 b4 ckc     ckcb     cks     cksb     y4 vdd 0 mux2_latch

* one idle ser4 D input each, and the route
xload  y  0 0 0 0 0 0 0 vdd vdd vdd vdd q  qb  vdd 0 ser4
xload2 y2 0 0 0 0 0 0 0 vdd vdd vdd vdd q2 qb2 vdd 0 ser4
xload3 y3 0 0 0 0 0 0 0 vdd vdd vdd vdd q3 qb3 vdd 0 ser4
xload4 y4 0 0 0 0 0 0 0 vdd vdd vdd vdd q4 qb4 vdd 0 ser4
cy   y   0 20f
cy2  y2  0 20f
cy3  y3  0 20f
cy4  y4  0 20f
cq   q   0 35f
cqb  qb  0 35f
cq2  q2  0 35f
cqb2 qb2 0 35f
cq3  q3  0 35f
cqb3 qb3 0 35f
cq4  q4  0 35f
cqb4 qb4 0 35f

* ------------------------------------------------------------------------------
* Run and checks
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 374n 0 10p

let vtop = v(vdd)[0]
let vmid = vtop/2
let vlow = 0.2*vtop
let vhigh = 0.8*vtop
let ncycles = 90
let readstart = 630p
let readlength = 1.3n
let nsetup = 44
let pass = vector(ncycles)
let passlate = vector(ncycles)
let inwindow = vector(ncycles)
let inwindowlate = vector(ncycles)
let pinoffset = vector(ncycles)
let ckcrise = vector(ncycles)
let ckcfall = vector(ncycles)
let cksrise = vector(ncycles)
let cksfall = vector(ncycles)
let treedelay = 0
let glitches = 0
let glitcheslate = 0
let fails = 0

* cells in the order y y2 y3 y4
compose delayedcell values 0 1 0 1
compose followcell  values 0 0 1 1

let i = 0
let value = 0
while i < ncycles
  let t = 12n + i*4n
  let newvalue = 1 - value
  let expa = value
  if i < nsetup
    let expa = newvalue
  end

  * clock edges at the pins, and the A edge against the CKC edge
  let from = t - 100p
  let tcr = -1
  let tcf = -1
  let tsr = -1
  let tsf = -1
  let ta = -1
  meas tran tcr when v(ckc)=$&vmid td=$&from rise=1
  let from = t + 1n
  meas tran tcf when v(ckc)=$&vmid td=$&from fall=1
  let from = t + 0.9n
  meas tran tsr when v(cks)=$&vmid td=$&from rise=1
  let from = t + 2.9n
  meas tran tsf when v(cks)=$&vmid td=$&from fall=1
  let from = tcr - 800p
  meas tran ta when v(a)=$&vmid td=$&from cross=1
  if tcr < 0 or tcf < 0 or tsr < 0 or tsf < 0 or ta < 0
    echo "error: cycle $&i edges not found"
    let fails = fails + 1
  end
  let ckcrise[i] = tcr
  let ckcfall[i] = tcf
  let cksrise[i] = tsr
  let cksfall[i] = tsf
  let pinoffset[i] = ta - tcr
  let treedelay = max(treedelay, tcr - t)

  * Y in the ser4 read windows, A phase then B phase, timed from the clock at
  * div2. In the lane P0 opens 780 to 861 ps after CK250A at div2's pin and
  * streams 0 and 1 are read until P1 closes 1 ns later (ck250_tree), so each
  * window runs from 150 ps before the earliest P0 to 150 ps after that P1. A cell captured when Y
  * holds the expected value at the centre of both windows, and is in its
  * windows when Y holds it throughout. Glitches count only where the data
  * edge is at least 180 ps from the capture edge, because a dynamic master
  * closing on a moving input may settle slowly.
  let judged = 0
  if abs(pinoffset[i]) > 180e-12
    let judged = 1
  end
  let pass[i] = 1
  let passlate[i] = 1
  let inwindow[i] = 1
  let inwindowlate[i] = 1
  let k = 0
  foreach node y y2 y3 y4
    let expb = 1 - expa
    if followcell[k] = 1
      let expb = expa
    end
    let phase = 0
    while phase < 2
      let expected = expa
      if phase = 1
        let expected = expb
      end
      let from = t + readstart + delayedcell[k]*1n + phase*2n
      let to = from + readlength
      let centre = from + readlength/2
      let ymin = -1
      let ymax = -1
      let ymid = -1
      meas tran ymin min v($node) from=$&from to=$&to
      meas tran ymax max v($node) from=$&from to=$&to
      meas tran ymid find v($node) at=$&centre
      if ymin < -0.5 or ymax < -0.5 or ymid < -0.5
        echo "error: cycle $&i Y levels not found"
        let fails = fails + 1
      end
      let settled = 1
      if (expected = 1 and ymid < vhigh) or (expected = 0 and ymid > vlow)
        let settled = 0
      end
      let steady = 1
      if (expected = 1 and ymin < vhigh) or (expected = 0 and ymax > vlow)
        let steady = 0
      end
      if delayedcell[k] = 1
        let passlate[i] = passlate[i]*settled
        let inwindowlate[i] = inwindowlate[i]*steady
        if judged = 1 and settled = 1 and steady = 0
          let glitcheslate = glitcheslate + 1
          echo "glitch: cycle $&i, $node, phase $&phase"
        end
      else
        let pass[i] = pass[i]*settled
        let inwindow[i] = inwindow[i]*steady
        if judged = 1 and settled = 1 and steady = 0
          let glitches = glitches + 1
          echo "glitch: cycle $&i, $node, phase $&phase"
        end
      end
      let phase = phase + 1
    end
    let k = k + 1
  end

  let offset = pinoffset[i]*1e12
  let captured = pass[i]
  let capturedlate = passlate[i]
  echo "cycle $&i: offset $&offset ps, captured $&captured $&capturedlate"
  let value = newvalue
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Capture window
* ------------------------------------------------------------------------------

* smallest offset, walking in from 0.5 ns, at which both polarities and
* every larger offset still pass
let setupok = pass[0]*pass[1]
let holdok = pass[nsetup]*pass[nsetup+1]
let setupoklate = passlate[0]*passlate[1]
let holdoklate = passlate[nsetup]*passlate[nsetup+1]
let setupneed = -1
let setupneedlate = -1
let setupfound = 0
let setupfoundlate = 0
let j = 0
let open = 1
let openlate = 1
while j < nsetup
  if open = 1 and pass[j]*pass[j+1] = 1
    let setupneed = -(pinoffset[j] + pinoffset[j+1])/2
    let setupfound = 1
  else
    let open = 0
  end
  if openlate = 1 and passlate[j]*passlate[j+1] = 1
    let setupneedlate = -(pinoffset[j] + pinoffset[j+1])/2
    let setupfoundlate = 1
  else
    let openlate = 0
  end
  let j = j + 2
end
let setupopen = open + openlate
let holdneed = -1
let holdneedlate = -1
let holdfound = 0
let holdfoundlate = 0
let open = 1
let openlate = 1
while j < ncycles
  if open = 1 and pass[j]*pass[j+1] = 1
    let holdneed = (pinoffset[j] + pinoffset[j+1])/2
    let holdfound = 1
  else
    let open = 0
  end
  if openlate = 1 and passlate[j]*passlate[j+1] = 1
    let holdneedlate = (pinoffset[j] + pinoffset[j+1])/2
    let holdfoundlate = 1
  else
    let openlate = 0
  end
  let j = j + 2
end

* A walk that passes its last step has found no edge of the window.
if setupopen > 0 or open + openlate > 0
  echo "error: a capture walk passed its last step, so the need lies beyond it"
  let fails = fails + 1
end

* ------------------------------------------------------------------------------
* Clock to Y
* ------------------------------------------------------------------------------

* Cycles with a full setup or hold margin where the follow cells' A changes.
* CKC to Y of the same cells, CKS to Y of the delayed ones, and the select
* fall to the B value of the cells whose B is the complement, all from the
* clock at the pins.
let clktoy = 0
let clktoylate = 0
let selecttob = 0
let n = 0
while n < 7
  let c = n
  if n > 3
    let c = nsetup + n - 3
  end
  let tc = ckcrise[c]
  let ts = cksrise[c]
  let ty = -1
  let ty2 = -1
  meas tran ty when v(y3)=$&vmid td=$&tc cross=1
  meas tran ty2 when v(y4)=$&vmid td=$&ts cross=1
  if ty < tc or ty2 < ts
    echo "error: clock to Y edges not found"
    let fails = fails + 1
  end
  let clktoy = max(clktoy, ty - tc)
  let clktoylate = max(clktoylate, ty2 - ts)

  let tf = ckcfall[c]
  let ts = cksfall[c]
  let ty = -1
  let ty2 = -1
  meas tran ty when v(y)=$&vmid td=$&tf cross=1
  meas tran ty2 when v(y2)=$&vmid td=$&ts cross=1
  if ty < tf or ty2 < ts
    echo "error: select to B edges not found"
    let fails = fails + 1
  end
  let selecttob = max(selecttob, ty - tf)
  let selecttob = max(selecttob, ty2 - ts)
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Dynamic storage
* ------------------------------------------------------------------------------

* Largest loss of each stored level toward mid-rail, from 100 ps after its
* gate closes to 50 ps before it opens, at the measured clock edges. A level
* pushed past its rail by the closing edge counts from the rail. Masters
* hold while CKC is high, the B slave while it is low, the B latch while CKS
* is low, and the delayed cell's yb between the CKC fall and the CKS fall.
* The delayed cell's bs joins bl until CKS falls and is not read after that.
* A cycle is judged only where both cells captured and its data edge is at
* least 50 ps beyond the setup or hold need of either cell.
compose closeedge values 0 0 0 0 1 1 1 3 1
compose openedge  values 1 1 1 1 0 0 3 2 3
let setupmargin = max(setupneed, setupneedlate) + 50p
let holdmargin = max(holdneed, holdneedlate) + 50p
let readok = 1
let readoklate = 1
let droop = 0
let droopcycle = -1
let droopoffset = 0
let droopsetup = 0
let droophold = 0
set droopnode = none
let i = 1
while i < ncycles - 1
  let judged = pass[i]*passlate[i]
  if i < nsetup and (setupfound*setupfoundlate = 0 or -pinoffset[i] < setupmargin)
    let judged = 0
  end
  if i >= nsetup and (holdfound*holdfoundlate = 0 or pinoffset[i] < holdmargin)
    let judged = 0
  end
  if judged = 0
    let i = i + 1
    continue
  end
  let readok = readok*inwindow[i]
  let readoklate = readoklate*inwindowlate[i]
  if i < nsetup
    let droopsetup = droopsetup + 1
  else
    let droophold = droophold + 1
  end

  * edges: 0 CKC rise, 1 CKC fall, 2 CKS rise, 3 CKS fall, and the next
  * cycle's rises
  let k = 0
  foreach node xsame.am xsame.bm xdelayed.am xdelayed.bm xsame.bs xsame.bl xdelayed.bs xdelayed.bl xdelayed.yb
    let edge = ckcrise[i]
    if closeedge[k] = 1
      let edge = ckcfall[i]
    end
    if closeedge[k] = 3
      let edge = cksfall[i]
    end
    let reopen = ckcfall[i]
    if openedge[k] = 0
      let reopen = ckcrise[i+1]
    end
    if openedge[k] = 2
      let reopen = cksrise[i+1]
    end
    if openedge[k] = 3
      let reopen = cksfall[i]
    end
    let from = edge + 100p
    let to = reopen - 50p
    let vstart = -1
    let vmin = -1
    let vmax = -1
    meas tran vstart find v($node) at=$&from
    meas tran vmin min v($node) from=$&from to=$&to
    meas tran vmax max v($node) from=$&from to=$&to
    if vstart < -0.5 or vmin < -0.5 or vmax < -0.5 or to < from + 500p
      echo "error: cycle $&i stored node levels not found"
      let fails = fails + 1
    end
    let loss = vmax - max(vstart, 0)
    if vstart > vmid
      let loss = min(vstart, vtop) - vmin
    end
    if loss > droop
      let droop = loss
      let droopcycle = i
      let droopoffset = pinoffset[i]
      set droopnode = $node
    end
    let k = k + 1
  end
  let i = i + 1
end
if droopsetup = 0 or droophold = 0
  echo "error: no captured cycle with margin on one side of the window"
  let fails = fails + 1
end

* ------------------------------------------------------------------------------
* Clock pin load
* ------------------------------------------------------------------------------

* Charge into each pin of the delayed cell over one full edge, as capacitance
let c = nsetup + 1
let from = ckcrise[c] - 300p
let to = ckcrise[c] + 500p
let qckc = 0
let qckcb = 0
meas tran qckc integ i(vickc) from=$&from to=$&to
meas tran qckcb integ i(vickcb) from=$&from to=$&to
let from = cksrise[c] - 300p
let to = cksrise[c] + 500p
let qcks = 0
let qcksb = 0
meas tran qcks integ i(vicks) from=$&from to=$&to
meas tran qcksb integ i(vicksb) from=$&from to=$&to
if qckc = 0 or qckcb = 0 or qcks = 0 or qcksb = 0
  echo "error: clock pin charge not found"
  let fails = fails + 1
end

if fails > 0
  echo "error: mux2_window measured nothing"
  quit 1
end

let clktoy = clktoy*1e12
let clktoylate = clktoylate*1e12
let selecttob = selecttob*1e12
let setupneed = setupneed*1e12
let holdneed = holdneed*1e12
let setupneedlate = setupneedlate*1e12
let holdneedlate = holdneedlate*1e12
let treedelay = treedelay*1e12
let droop = droop*1e3
let droopoffset = droopoffset*1e12
let cckc = abs(qckc)/vtop*1e15
let cckcb = abs(qckcb)/vtop*1e15
let ccks = abs(qcks)/vtop*1e15
let ccksb = abs(qcksb)/vtop*1e15

* The segment loads hold only while their pins are within 10 % of this
* cell's own.
let pinerror = abs(cckc/pinckc - 1)
let pinerror = max(pinerror, abs(cckcb/pinckcb - 1))
let pinerror = max(pinerror, abs(ccks/pincks - 1))
let pinerror = max(pinerror, abs(ccksb/pincksb - 1))
if pinerror > 0.1
  echo "error: clock pins differ from the segment loads' by more than 10 %"
  quit 1
end

echo "mux2_seg_a_load_ff = $&sega"
echo "mux2_seg_ab_load_ff = $&segab"
echo "mux2_seg_b_load_ff = $&segb"
echo "mux2_seg_bb_load_ff = $&segbb"
echo "mux2_ckc_tree_ps = $&treedelay"
echo "mux2_read_ok = $&readok"
echo "mux2_delayed_read_ok = $&readoklate"
echo "mux2_setup_ok = $&setupok"
echo "mux2_hold_ok = $&holdok"
echo "mux2_clk_to_y_ps = $&clktoy"
echo "mux2_setup_need_ps = $&setupneed"
echo "mux2_hold_need_ps = $&holdneed"
echo "mux2_glitch_count = $&glitches"
echo "mux2_delayed_setup_ok = $&setupoklate"
echo "mux2_delayed_hold_ok = $&holdoklate"
echo "mux2_delayed_clk_to_y_ps = $&clktoylate"
echo "mux2_delayed_setup_need_ps = $&setupneedlate"
echo "mux2_delayed_hold_need_ps = $&holdneedlate"
echo "mux2_delayed_glitch_count = $&glitcheslate"
echo "mux2_select_to_b_ps = $&selecttob"
echo "mux2_hold_droop_mv = $&droop"
echo "mux2_droop_cycle = $&droopcycle"
echo "mux2_droop_offset_ps = $&droopoffset"
echo "mux2_droop_setup_cycles = $&droopsetup"
echo "mux2_droop_hold_cycles = $&droophold"
echo "mux2_droop_node: $droopnode"
echo "mux2_ckc_pin_ff = $&cckc"
echo "mux2_ckcb_pin_ff = $&cckcb"
echo "mux2_cks_pin_ff = $&ccks"
echo "mux2_cksb_pin_ff = $&ccksb"
quit 0
.endc

.end
