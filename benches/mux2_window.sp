mux2_window: mux2_latch capture window and select timing
* ------------------------------------------------------------------------------
* mux2_window.sp              mux2_latch capture window and select timing
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/mux2_latch.spice
.include build/xschem/ser4.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd    = 1.8
.param tck    = 4n
.param period = 4n
.param cedge  = 80p

* ------------------------------------------------------------------------------
* Supply and clocks
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* CKC crosses mid-rail at tck + n*period. CKS of the delayed cell is 1 ns later.
vckc   ckcraw   0 pulse(0 {vdd} {tck-cedge/2}    {cedge} {cedge} {period/2-cedge} {period})
vckcb  ckcbraw  0 pulse({vdd} 0 {tck-cedge/2}    {cedge} {cedge} {period/2-cedge} {period})
vcks   cksraw   0 pulse(0 {vdd} {tck+1n-cedge/2} {cedge} {cedge} {period/2-cedge} {period})
vcksb  cksbraw  0 pulse({vdd} 0 {tck+1n-cedge/2} {cedge} {cedge} {period/2-cedge} {period})

* div2 output stage, and 32 clock inputs with their route
rckc  ckcraw  ckc  200
rckcb ckcbraw ckcb 200
rcks  cksraw  cks  200
rcksb cksbraw cksb 200
cckc  ckc  0 10f
cckcb ckcb 0 10f
ccks  cks  0 10f
ccksb cksb 0 10f

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------

* A toggles once a cycle, B is its complement. The edge at the buffer input is
* set 135 ps early for the buffer, so the pin offsets below are nominal and the
* measured ones are used. Two cycles of each offset give both polarities. The
* first 20 cycles must capture the new value, the last 18 the old one.
vadata araw 0 pwl(
+ 0 0  11.325n 0  11.405n {vdd}  15.325n {vdd}
+ 15.405n 0  19.525n 0  19.605n {vdd}  23.525n {vdd}
+ 23.605n 0  27.625n 0  27.705n {vdd}  31.625n {vdd}
+ 31.705n 0  35.675n 0  35.755n {vdd}  39.675n {vdd}
+ 39.755n 0  43.725n 0  43.805n {vdd}  47.725n {vdd}
+ 47.805n 0  51.755n 0  51.835n {vdd}  55.755n {vdd}
+ 55.835n 0  59.775n 0  59.855n {vdd}  63.775n {vdd}
+ 63.855n 0  67.795n 0  67.875n {vdd}  71.795n {vdd}
+ 71.875n 0  75.805n 0  75.885n {vdd}  79.805n {vdd}
+ 79.885n 0  83.815n 0  83.895n {vdd}  87.815n {vdd}
+ 87.895n 0  92.325n 0  92.405n {vdd}  96.325n {vdd}
+ 96.405n 0  100.025n 0  100.105n {vdd}  104.025n {vdd}
+ 104.105n 0  107.925n 0  108.005n {vdd}  111.925n {vdd}
+ 112.005n 0  115.875n 0  115.955n {vdd}  119.875n {vdd}
+ 119.955n 0  123.845n 0  123.925n {vdd}  127.845n {vdd}
+ 127.925n 0  131.825n 0  131.905n {vdd}  135.825n {vdd}
+ 135.905n 0  139.805n 0  139.885n {vdd}  143.805n {vdd}
+ 143.885n 0  147.785n 0  147.865n {vdd}  151.785n {vdd}
+ 151.865n 0  155.765n 0  155.845n {vdd}  159.765n {vdd}
+ 159.845n 0)
vbdata braw 0 pwl(
+ 0 {vdd}  11.325n {vdd}  11.405n 0  15.325n 0
+ 15.405n {vdd}  19.525n {vdd}  19.605n 0  23.525n 0
+ 23.605n {vdd}  27.625n {vdd}  27.705n 0  31.625n 0
+ 31.705n {vdd}  35.675n {vdd}  35.755n 0  39.675n 0
+ 39.755n {vdd}  43.725n {vdd}  43.805n 0  47.725n 0
+ 47.805n {vdd}  51.755n {vdd}  51.835n 0  55.755n 0
+ 55.835n {vdd}  59.775n {vdd}  59.855n 0  63.775n 0
+ 63.855n {vdd}  67.795n {vdd}  67.875n 0  71.795n 0
+ 71.875n {vdd}  75.805n {vdd}  75.885n 0  79.805n 0
+ 79.885n {vdd}  83.815n {vdd}  83.895n 0  87.815n 0
+ 87.895n {vdd}  92.325n {vdd}  92.405n 0  96.325n 0
+ 96.405n {vdd}  100.025n {vdd}  100.105n 0  104.025n 0
+ 104.105n {vdd}  107.925n {vdd}  108.005n 0  111.925n 0
+ 112.005n {vdd}  115.875n {vdd}  115.955n 0  119.875n 0
+ 119.955n {vdd}  123.845n {vdd}  123.925n 0  127.845n 0
+ 127.925n {vdd}  131.825n {vdd}  131.905n 0  135.825n 0
+ 135.905n {vdd}  139.805n {vdd}  139.885n 0  143.805n 0
+ 143.885n {vdd}  147.785n {vdd}  147.865n 0  151.785n 0
+ 151.865n {vdd}  155.765n {vdd}  155.845n 0  159.765n 0
+ 159.845n {vdd})

xbufa araw 0 0 vdd vdd a sky130_fd_sc_hd__buf_1
xbufb braw 0 0 vdd vdd b sky130_fd_sc_hd__buf_1
xbufa2 araw 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_1
xbufb2 braw 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Cells and loads
* ------------------------------------------------------------------------------

xsame    a  b  ckc ckcb ckc ckcb y  vdd 0 mux2_latch
xdelayed a2 b2 ckc ckcb cks cksb y2 vdd 0 mux2_latch

* one ser4 D input each, idle, and the route
xload  y  0 0 0 0 0 0 0 vdd vdd vdd vdd q  qb  vdd 0 ser4
xload2 y2 0 0 0 0 0 0 0 vdd vdd vdd vdd q2 qb2 vdd 0 ser4
cy  y  0 20f
cy2 y2 0 20f
cq  q  0 35f
cqb qb 0 35f
cq2 q2 0 35f
cqb2 qb2 0 35f

* ------------------------------------------------------------------------------
* Run and checks
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 166n

let vtop = v(vdd)[0]
let vmid = vtop/2
let vlow = 0.2*vtop
let vhigh = 0.8*vtop
compose offset values -500p -500p -300p -300p -200p -200p -150p -150p -100p -100p -70p -70p -50p -50p -30p -30p -20p -20p -10p -10p 500p 500p 200p 200p 100p 100p 50p 50p 20p 20p 0p 0p -20p -20p -40p -40p -60p -60p
compose kind values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let ncycles = 38
let pass = vector(ncycles)
let passlate = vector(ncycles)
let pinoffset = vector(ncycles)
let glitches = 0
let glitcheslate = 0
let fails = 0

let i = 0
let value = 0
let heldb = 1
while i < ncycles
  let t = 12n + i*4n
  let newvalue = 1 - value
  let expa = value
  if kind[i] = 1
    let expa = newvalue
  end
  let expb = 1 - expa

  * measured offset of the A edge from the CKC edge, at the pins
  let from = t - 800p
  let ta = -1
  let tc = -1
  meas tran ta when v(a)=$&vmid td=$&from cross=1
  let from = t - 300p
  meas tran tc when v(ckc)=$&vmid td=$&from rise=1
  if ta < 0 or tc < 0
    echo "error: cycle $&i edges not found"
    let fails = fails + 1
  end
  let pinoffset[i] = ta - tc

  * Y levels in each select phase
  let ta1 = t + 1n
  let tb1 = t + 3n
  let ta2 = t + 2.4n
  let tb2 = t + 4.4n
  let ya1 = -1
  let yb1 = -1
  let ya2 = -1
  let yb2 = -1
  meas tran ya1 find v(y) at=$&ta1
  meas tran yb1 find v(y) at=$&tb1
  meas tran ya2 find v(y2) at=$&ta2
  meas tran yb2 find v(y2) at=$&tb2
  if ya1 < -0.5 or yb1 < -0.5 or ya2 < -0.5 or yb2 < -0.5
    echo "error: cycle $&i Y levels not found"
    let fails = fails + 1
  end
  let good = 1
  if (expa = 1 and ya1 < vhigh) or (expa = 0 and ya1 > vlow)
    let good = 0
  end
  if (expb = 1 and yb1 < vhigh) or (expb = 0 and yb1 > vlow)
    let good = 0
  end
  let pass[i] = good
  let good = 1
  if (expa = 1 and ya2 < vhigh) or (expa = 0 and ya2 > vlow)
    let good = 0
  end
  if (expb = 1 and yb2 < vhigh) or (expb = 0 and yb2 > vlow)
    let good = 0
  end
  let passlate[i] = good

  * Y must not move where it keeps its level across a select edge
  if i > 0
    let from = t - 100p
    let to = t + 800p
    let ymin = -1
    let ymax = -1
    if heldb = expa
      meas tran ymin min v(y) from=$&from to=$&to
      meas tran ymax max v(y) from=$&from to=$&to
      if ymax - ymin > vlow
        let glitches = glitches + 1
      end
    end
    let to = t + 900p
    meas tran ymin min v(y2) from=$&from to=$&to
    meas tran ymax max v(y2) from=$&from to=$&to
    if ymax - ymin > vlow
      let glitcheslate = glitcheslate + 1
    end
    if heldb = expa
      let from = t + 900p
      let to = t + 1.8n
      meas tran ymin min v(y2) from=$&from to=$&to
      meas tran ymax max v(y2) from=$&from to=$&to
      if ymax - ymin > vlow
        let glitcheslate = glitcheslate + 1
      end
    end
  end

  let heldb = expb
  let value = newvalue
  let i = i + 1
end

* clock to Y where Y changes at the select edge (first old-value cycle)
let t = 12n + 20*4n
let from = t - 300p
let tc = -1
let ty = -1
let ts = -1
let ty2 = -1
meas tran tc when v(ckc)=$&vmid td=$&from rise=1
meas tran ty when v(y)=$&vmid td=$&from cross=1
let from = t + 700p
meas tran ts when v(cks)=$&vmid td=$&from rise=1
meas tran ty2 when v(y2)=$&vmid td=$&from cross=1
if tc < 0 or ty < 0 or ts < 0 or ty2 < 0
  echo "error: clock to Y edges not found"
  let fails = fails + 1
end

if fails > 0
  echo "error: mux2_window measured nothing"
  quit 1
end

* smallest offset, walking in from 0.5 ns, at which both polarities and
* every larger offset still pass
let setupok = pass[0]*pass[1]
let holdok = pass[20]*pass[21]
let setupoklate = passlate[0]*passlate[1]
let holdoklate = passlate[20]*passlate[21]
let setupneed = -1
let setupneedlate = -1
let j = 0
let open = 1
let openlate = 1
while j < 20
  if open = 1 and pass[j]*pass[j+1] = 1
    let setupneed = -(pinoffset[j] + pinoffset[j+1])/2
  else
    let open = 0
  end
  if openlate = 1 and passlate[j]*passlate[j+1] = 1
    let setupneedlate = -(pinoffset[j] + pinoffset[j+1])/2
  else
    let openlate = 0
  end
  let j = j + 2
end
let holdneed = -1
let holdneedlate = -1
let open = 1
let openlate = 1
while j < ncycles
  if open = 1 and pass[j]*pass[j+1] = 1
    let holdneed = (pinoffset[j] + pinoffset[j+1])/2
  else
    let open = 0
  end
  if openlate = 1 and passlate[j]*passlate[j+1] = 1
    let holdneedlate = (pinoffset[j] + pinoffset[j+1])/2
  else
    let openlate = 0
  end
  let j = j + 2
end

let clktoy = (ty - tc)*1e12
let clktoylate = (ty2 - ts)*1e12
let setupneed = setupneed*1e12
let holdneed = holdneed*1e12
let setupneedlate = setupneedlate*1e12
let holdneedlate = holdneedlate*1e12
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
quit 0
.endc

.end
