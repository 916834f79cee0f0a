aster-lane block run: far-end step response of pads, channel and far end
* ------------------------------------------------------------------------------
* step.sp                     far-end step response through both lines
* ------------------------------------------------------------------------------
* Run by benches/lane.py in its run folder, which holds the corner's
* header.spice and step_pad.spice with the pad capacitance that pad.sp
* measured, the source resistance of the legs and the channel's loss_scale
* (1 unless make sweep sets it). Project files are found through the run
* folder's sourcepath. The script reads step_wave.txt.

.include header.spice
.include step_pad.spice
.include board/channel.spice
.include board/far_end.spice

.param start = 1n
.param edge  = 10p
.param swing = 0.25

* ------------------------------------------------------------------------------
* Step source: 1 V differential open-circuit, about mid-rail
* ------------------------------------------------------------------------------

* Each side is driven through the DAC's own source resistance at this corner
* (all legs in parallel, from the leg run), which moves from about 50 ohm at
* typical to 59 ohm at slow.

* The 10 ps ramp delays the response by half the ramp, which the script takes
* out.
vsp srcp 0 pwl(0 {vdd/2-swing} {start} {vdd/2-swing} {start+edge} {vdd/2+swing})
vsn srcn 0 pwl(0 {vdd/2+swing} {start} {vdd/2+swing} {start+edge} {vdd/2-swing})
rsp srcp txp {rsource}
rsn srcn txn {rsource}

* ------------------------------------------------------------------------------
* Pads with their bus estimate, lines and far end
* ------------------------------------------------------------------------------

* Each pad is the pad_esd capacitance at mid-rail at this corner. The kit
* diodes themselves do not suit a long transient: their series resistance of
* under a picoohm forces femtosecond steps, and 50 ns took over 8 CPU minutes
* with them against about 3 s with the capacitance.
cpadp  txp 0 {pad_f}
cpadn  txn 0 {pad_f}
cw_txp txp 0 40f
cw_txn txn 0 40f

xlinep txp rxp channel_line loss_scale={loss_scale}
xlinen txn rxn channel_line loss_scale={loss_scale}
xfar   rxp rxn x y far_end

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 61.1n 0 5p
let before = 1
let settled = -1
meas tran before find v(x) at=0.9n
meas tran settled avg v(x) from=60n to=61n
let step_v = settled - before
if (step_v < 0.3) | (step_v > 0.6)
  echo "error: far-end step of $&step_v V, outside 0.3 to 0.6 V"
  quit 1
end
echo "step_final_v = $&step_v"
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(x)
quit 0
.endc

.end
