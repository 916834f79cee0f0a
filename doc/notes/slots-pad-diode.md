# slots: the pad diodes stop the transient

## 1 Failure

The slots bench does not run under signoff with the current pad_esd. In a first run of `signoff sim signoff/lane.toml slots --corner typical` with the row's 10 samples, samples 1, 5, 6, 7 and 10 failed the operating point ("Transient op failed, timestep too small"), samples 8 and 9 stopped early in the transient, and samples 2, 3 and 4 were still iterating after 15 minutes when they were stopped. A second run with two samples failed the operating point in sample 1, blamed on xpadn.xd1 (the pw2nd diode), and sample 2 was still in source stepping after 4 minutes. Runs that did start the transient needed 13 Newton iterations per time point, against 3.9 with the pads' series resistance removed.

## 2 Cause

The kit's diode models sky130_fd_pr__diode_pd2nw_05v5 and sky130_fd_pr__diode_pw2nd_05v5 carry a series resistance rs_int of 600 and 981 pΩ, which ngspice divides by the instance area. The pad_esd diodes (area 180 and 33.3) therefore get about 3 and 30 pΩ, each with an internal node of its own. A node tied to the rest of the circuit through 3e11 S is beyond what the solver resolves in double precision.

A single pd2nw_05v5 of area 180 and perimeter 818, with its anode driven from 0.4 to 1.4 V through 50 Ω and its cathode at 1.8 V, reproduces the failure: the transient stops at 0.21 ns. The results of that test are listed below.

| Diode in the test | Result |
|---|---|
| pd2nw_05v5, area 180, anode on the driven node | stops at 0.21 ns |
| the same with KLU or sparse, gmin 1e-9 or 1e-11 S, reltol 4e-3 or 1e-2, trtol 1 or 15, gear, pivrel 1, abstol 1e-6 A | stops |
| pd2nw_05v5, area 25 (the earlier pad_esd) | stops |
| pw2nd_05v5, area 180, anode on the driven node | stops |
| pd2nw_05v5, area 180, anode on node 0 | 456 points, no rejected step |
| copy of the kit's pd2nw_05v5 model with rs = 0 | 456 points, no rejected step |
| sky130_fd_pr__diode_pd2nw_05v5_esd, area 180 | 456 points, no rejected step |

In the lane both diodes sit between a pad and a rail that moves with the package, so neither has a terminal on node 0.

## 3 Fix

pad_esd must be changed by its owner, and the bench is not. The kit's _esd variants of both diodes set rs_int to 0 and put a 1.11 Ω resistor in series, and they ran clean in the test above. They scale the area by 1.54, so the diodes must be resized to keep the pad at 200 fF ± 10 %.

Until then the slots figures were taken outside signoff, with signoff's header, cell netlists and ngspice settings, and with one change: a copy of pad_esd whose two diodes use the kit models with rs set to 0. Electrically that removes only the 3 and 30 pΩ.

pad_esd now uses those _esd models with the areas divided by 1.54 (doc/notes/pad-esd-stripes.md), and the bench runs under signoff at every corner with all 10 samples.
