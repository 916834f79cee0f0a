# mux2_latch: stored-level droop at crossed corners

## 1 Failure

mux2_window reports a stored-level droop of 64.2 mV at cold_slow, 53.9 mV at hot_fast_low and 68.7 mV at slow_rc_low, over the 50 mV design target. fast_rc_high gives 46.4 mV. Capture at 0.5 ns before and after CKC, the read windows and CKC to Y pass at all four corners.

## 2 Cause

The droop is the open item of `doc/notes/mux2_latch-second-cut.md` (50.9 mV at typical, 68.4 mV at slow). The crossed corners with ss devices come out worst, as the locked slow corner does, and supply and temperature move it less than the device corner. The cycles that set the worst droop at these corners were not separated.

## 3 Fix

The masters am and bm now have clocked keepers, on while CKC is high, and the B master's data devices are 1.0 um wide (`doc/notes/mux2_latch-droop-keeper.md`). The figures below were run on the working tree on a0196f1 with `signoff sim build/crossed/crossed.toml mux2_window --corner NAME`.

| Figure | cold_slow | hot_fast_low | fast_rc_high | slow_rc_low |
|---|---|---|---|---|
| mux2_hold_droop_mv | 15.5 | 17.5 | 17.0 | 4.4 |
| capture at 0.5 ns before and after CKC, both cells | ok | ok | ok | ok |
| glitches, both cells | 0 | 0 | 0 | 0 |
| mux2_clk_to_y_ps | 254.4 | 225.7 | 211.4 | 275.1 |
| CKC, CKCB pin load (fF) | 3.31, 3.54 | 3.56, 3.68 | 3.53, 3.66 | 3.30, 3.55 |

The droop is under the 50 mV target at every crossed corner, and at the locked corners it reads 15.6, 7.3 and 17.6 mV. The entry mux2-hold-droop in `signoff/pending` still describes the second cut.
