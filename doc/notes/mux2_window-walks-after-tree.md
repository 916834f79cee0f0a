# mux2_window: capture walks and read windows after the clock tree

## 1 Failure

With the built clock tree in place of its first cut (one inverting local stage through segment_clocks), mux2_window stopped at slow with "a capture walk passed its last step", and with glitches in the B phase of the cells whose select clock is CKC. Its next run stopped the same way at fast and fast_hot, while typical and slow passed.

## 2 Cause

The data edges are placed from the clock at the source, shifted by the tree's delay less the data buffer's at typical (lag). The one-stage tree reaches the pins about 55 ps sooner than the first cut, so every data edge landed about 55 ps earlier than intended and the hold walk, which ended 75 ps before the clock, never reached the aperture at slow. At fast the setup need (126 ps) lay below the setup walk's last step of 90 ps. The read windows started 0.5 ns after the clock at div2, about 300 ps before P0 opens in the lane with the new divider, so the B phase at slow was judged before ser4 reads it.

## 3 Fix

lag is −35 ps for the built tree. The setup walk runs from 300 ps down to 30 ps and the hold walk down to 240 ps before the edge, in 15 ps steps with both polarities, 90 cycles in all. The read windows start 630 ps after the clock at the source and last 1.3 ns: P0 opens 780 to 861 ps after CK250A at div2's pin (ck250_tree, new figure p0_after_div2_ps), and each window runs from 150 ps before the earliest P0 to 150 ps after the following P1. `signoff run signoff/mux2.toml` on the tree of ff2fe31 then ends SIGNOFF PASS, with setup needs of 172.4, 227.5, 126.3 and 117.9 ps and droop of 34.7, 45.3, 38.9 and 44.6 mV at typical, slow, fast and fast_hot.
