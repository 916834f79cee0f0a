aster-lane block run: pad_esd capacitance at mid-rail
* ------------------------------------------------------------------------------
* pad.sp                      pad_esd capacitance at mid-rail, 1 GHz
* ------------------------------------------------------------------------------
* Run by benches/lane.py in its run folder, which holds the corner's
* header.spice and the leaf cells in cells.spice.

.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Pad held at mid-rail
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vpad    pad 0 dc {vdd/2} ac 1
xpad    pad vdd 0 pad_esd

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 1e9 1e9
let pad_f = -imag(i(vpad))/(2*pi*1e9)
if (pad_f > 10f) & (pad_f < 1p)
  echo "pad_cap_f = $&pad_f"
else
  echo "error: pad capacitance of $&pad_f F is outside 10 fF to 1 pF"
  quit 1
end
quit 0
.endc

.end
