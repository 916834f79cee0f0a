# link: fast corner stops on a time step with the package model

## 1 Failure

With the package model (1 nH and 0.1 Ω in each supply lead) and the decap in place, the link bench stopped at fast: "Timestep too small; time = 7.81167e-08, timestep = 3.125e-23: trouble with node xtx.xcb3.mid" (`signoff sim signoff/lane.toml link --corner fast`, commit 0d923c6). Typical and slow ran through.

## 2 Cause

The run uses a relative tolerance of 4e-3 and gmin of 1e-11 S to keep its CPU time down (doc/notes/link-run-time.md). The clock buffer's inner node at the fast corner, 0 °C, then has too little conductance to ground for the step control near one edge. The same run with trtol 7 stopped at the same time point, and with method gear it was slower than trap before it was stopped.

## 3 Fix

gmin was raised to 1e-10 S (100 pA at 1 V). The fast run then finished in 916 CPU seconds with four runs sharing the machine. Every leakage that matters in the lane is microamperes or more.
