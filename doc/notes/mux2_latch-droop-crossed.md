# mux2_latch: stored-level droop at crossed corners

## 1 Failure

mux2_window reports a stored-level droop of 64.2 mV at cold_slow, 53.9 mV at hot_fast_low and 68.7 mV at slow_rc_low, over the 50 mV design target. fast_rc_high gives 46.4 mV. Capture at 0.5 ns before and after CKC, the read windows and CKC to Y pass at all four corners.

## 2 Cause

The droop is the open item of `doc/notes/mux2_latch-second-cut.md` (50.9 mV at typical, 68.4 mV at slow). The crossed corners with ss devices come out worst, as the locked slow corner does, and supply and temperature move it less than the device corner. The cycles that set the worst droop at these corners were not separated.

## 3 Fix

Not mended here. The design target is not a bound of README section 3 or of the plan, and the item stays open as mux2-hold-droop in `signoff/pending`.
