# slots: run time of the slot bench

## 1 Failure

The slot_spread row runs the slots bench for 10 samples at each of three corners, so one run should take well under a CPU minute. The first cut instantiated tx_analog whole, with static SEG inputs behind the package model. It took 672 CPU seconds for 12 ns at typical, about 80 s of it before the first time step.

## 2 Cause

Every kit transistor is a subcircuit that carries all its model bins, so ngspice's subcircuit and parameter expansion grows with the device count. It took 22 to 28 s for the 900 kit devices of the bench as built, and tx_analog has about 1,900. The kit pad diodes added the rest, with 13 Newton iterations per time point (slots-pad-diode.md).

## 3 Fix

The bench keeps every block that loads the clock and pulse lines, and shares the rest.

- Segment T0 is the lane's own `segment`, from its SEG inputs to its legs.
- The other seven segments are one chain of four mux2_latch, one ser4 and two predrv, each with `m=7`, which ngspice applies exactly to identical cells carrying identical bits (a predrv with `m=7` and seven predrv in parallel switch at the same picosecond). The shared predriver outputs feed the seven legs of their real weights, so the pads and the rail see the whole lane.
- Both div2 and all four clkbuf are real, as in tx_analog.

SEG is static (1010 in every period), so no SEG edge needs to be timed. The latch mux outputs start from whatever the operating point gives them until the first CK250A and CK250B edges, and with mismatch that start differs from sample to sample. In three of ten typical samples that start rang the package and decap at about 240 MHz. The worst held the rail at 1.742 to 1.820 V between 6 and 13 ns, against 1.764 to 1.806 V without mismatch, and its ring had fallen to about 5 mV by 12 ns. Three periods are therefore measured from 8 ns on, and the run stops at 15 ns.

The time step was checked on one typical run. The table below lists the slot widths against the maximum step.

| Maximum step | Time points | Transient CPU | Slot widths | Spread |
|---|---|---|---|---|
| 5 ps | 2,764 | 48 s | 500.6, 499.6, 500.6, 499.5 ps | 0.0022 UI |
| 10 ps | 1,466 | 27 s | 500.6, 499.5, 500.6, 499.4 ps | 0.0025 UI |
| 20 ps | 903 | 19 s | 499.5, 501.0, 499.4, 500.6 ps | 0.0031 UI |

At 20 ps the linear interpolation of the pad crossings moves each width by 1.1 to 1.4 ps and swaps the high and low slots, so 10 ps is used.

With signoff's ngspice settings, one run of 15 ns takes 35 to 53 CPU seconds at typical and slow and 52 to 76 s at fast, where the faster edges need more time points. The expansion cannot be shortened further without dropping div2's dummy or the real clock loads.
