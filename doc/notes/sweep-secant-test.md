# sweep: secant step in the test

## 1 Failure

The first run of `tests/test_sweep.py` failed in test_secant_meets_a_straight_line. The script's next_scale gave a loss_scale of 0.7375 where the test expected 0.6875.

## 2 Cause

The test's expected value was wrong, not the script. Through (0.75, 6.1 dB) and (0.80, 6.5 dB) the loss rises by 8 dB per unit of loss_scale, so 6.0 dB lies 0.0125 below 0.75, at 0.7375.

## 3 Fix

The test now expects 0.7375, and the secant step in `scripts/sweep.py` is unchanged.
