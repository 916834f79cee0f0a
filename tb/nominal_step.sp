aster-lane nominal step response for the lane model
* ------------------------------------------------------------------------------
* nominal_step.sp             1 V differential step through pads and channel
* ------------------------------------------------------------------------------
* Run from a folder whose sourcepath holds the project root. The step is
* 1 V differential open-circuit from 50 ohm a side, centred at 100 ps, with
* 200 fF pad capacitors, both channel lines and the far end's pads and
* 100 ohm. ngspice -D loss_scale=VALUE scales the channel for the sweep.

.include board/channel.spice
.include board/far_end.spice

.param loss_scale = 1

* ------------------------------------------------------------------------------
* Source and pads
* ------------------------------------------------------------------------------

Vtxp   srcp  0     pwl(0  0    99.5p  0     100.5p  0.5)
Vtxn   srcn  0     pwl(0  0    99.5p  0     100.5p -0.5)
Rtxp   srcp  txp   50
Rtxn   srcn  txn   50
Cpadp  txp   0     200f
Cpadn  txn   0     200f

* ------------------------------------------------------------------------------
* Channel and far end
* ------------------------------------------------------------------------------

Xlinep txp   rxp   channel_line loss_scale={loss_scale}
Xlinen txn   rxn   channel_line loss_scale={loss_scale}
Xfar   rxp   rxn   x  y  far_end

* ------------------------------------------------------------------------------
* Run: 60 ns settles the skin-effect tail to within 2 uV
* ------------------------------------------------------------------------------

.control
set num_threads=1
if $?loss_scale
  alterparam loss_scale = $loss_scale
  reset
end
tran 2p 60.2n 0 2p
linearize v(x)
set wr_singlescale
set wr_vecnames
wrdata nominal_step.txt v(x)
let settled = v(x)[length(v(x)) - 1]
echo "step_settled_v = $&settled"
.endc

.end
