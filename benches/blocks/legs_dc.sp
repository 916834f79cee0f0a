aster-lane block run: pull-up and pull-down resistance of every leg weight
* ------------------------------------------------------------------------------
* legs_dc.sp                  leg resistance at the pad by weight
* ------------------------------------------------------------------------------
* Run by benches/lane.py in its run folder, which holds the corner's
* header.spice and the leaf cells in cells.spice.

.include header.spice
.include cells.spice

.param rdata = 1.5k

* ------------------------------------------------------------------------------
* Supplies and static inputs
* ------------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vmid    vmid 0 {vdd/2}
vdhi    dhi  0 {vdd}
vdlo    dlo  0 0

* ------------------------------------------------------------------------------
* Legs behind their predrivers
* ------------------------------------------------------------------------------

* A predriver input held high drives the pad up, held low drives it down. Each
* pad sees the rest of the DAC and the line as 127/w units to mid-rail, so it
* sits where the whole DAC puts it at the outer codes.
.subckt static_leg in vmid vdd vss weight=32
rin  in inr {rdata}
xpre inr gate vdd vss predrv
xleg gate pad vdd vss sst_leg weight={weight}
rl   pad vmid {50*127/weight}
.ends static_leg

xup1  dhi vmid vdd 0 static_leg weight=1
xup2  dhi vmid vdd 0 static_leg weight=2
xup4  dhi vmid vdd 0 static_leg weight=4
xup8  dhi vmid vdd 0 static_leg weight=8
xup16 dhi vmid vdd 0 static_leg weight=16
xup32 dhi vmid vdd 0 static_leg weight=32
xdn1  dlo vmid vdd 0 static_leg weight=1
xdn2  dlo vmid vdd 0 static_leg weight=2
xdn4  dlo vmid vdd 0 static_leg weight=4
xdn8  dlo vmid vdd 0 static_leg weight=8
xdn16 dlo vmid vdd 0 static_leg weight=16
xdn32 dlo vmid vdd 0 static_leg weight=32

* ------------------------------------------------------------------------------
* Operating point and resistances
* ------------------------------------------------------------------------------

.control
set num_threads=1
op

let supply = v(vdd)
let mid = v(vmid)
let failed = 0
foreach w 1 2 4 8 16 32
  let load = 50*127/$w
  let pad_up = v(xup{$w}.pad)
  let pad_down = v(xdn{$w}.pad)
  let up_ohm = (supply - pad_up)*load/(pad_up - mid)
  let down_ohm = pad_down*load/(mid - pad_down)
  if (pad_up <= mid) | (pad_up >= supply) | (pad_down <= 0) | (pad_down >= mid)
    echo "error: static levels of weight $w are not on their side of mid-rail"
    let failed = 1
  else
    echo "leg_up_ohm_$w = $&up_ohm"
    echo "leg_down_ohm_$w = $&down_ohm"
  end
end

if failed = 1
  echo "error: legs_dc block run failed"
  quit 1
end
quit 0
.endc

.end
