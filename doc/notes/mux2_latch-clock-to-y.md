# mux2_latch clock to Y

## 1 Failure

Clock to Y is 442 ps at typical (CKC to Y for streams 0 and 1, CKS to Y for streams 2 and 3). The ser4 slot window allows at most 350 ps, because the first slot of each stream opens 500 ps after the select edge and the data must be stable 150 ps before it. The cell captures correctly and the window is met, so only the output timing fails.

## 2 Cause

The select is delayed on purpose so that Y moves to the new A only after the A flip-flop has switched, to keep Y free of glitches when CKS is CKC. That delay is a minimum-width, 0.5 um long inverter driving the 2.5 um gate of the select driver, and it is far longer than the flip-flop's clock to output.

## 3 Proposed fix

The long inverter should be replaced by a 0.15 um stage of minimum width, so the select lags the flip-flop output by about one gate, and the glitch count and clock to Y rerun at all three corners. This has not been run yet.
