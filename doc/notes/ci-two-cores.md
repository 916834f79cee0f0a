# CI on a machine of two cores

## 1 Figure

CI must end inside its 120 minutes on a machine of two cores. `.ci/run` on a clean clone of commit ff41ee2, with an empty HOME and all eight cores of this machine, took 58.8 minutes of wall time and 327.5 CPU minutes (user time of the whole run, from `time`), while other runs of this project shared the machine (make blocks and make sweep). Two cores cannot give 327 CPU minutes in less than 164 minutes, so CI on two cores misses its 120 minutes.

A clean clone of commit aed6042, which held neither the extracted mux2_latch nor the longer time-outs, was run with `.ci/run` held to two cores (taskset). After 54 minutes of sign-off it had run the three link corners and 24 of the 30 slots samples, and it was stopped there. The flow alone took 56.0 minutes of wall time and 100.8 CPU minutes on two threads in an earlier run (doc/notes/flow-route-congestion.md).

## 2 Where the time goes

The CPU times below are those that each bench printed in the CI run of ff41ee2, or that signoff printed for a configuration. The machine was loaded, so they are higher than those of a run alone.

| Part | CPU minutes | Source |
|---|---|---|
| flow (8 threads) | 91.5 | flow's cpu_minutes |
| link, transistor lane, three corners | 87.8 | lane_cpu_minutes 28.9, 27.3, 31.6 |
| rail, three corners | 31.5 | rail_cpu_minutes |
| slots, 30 samples | about 40 | about 1.3 CPU minutes a sample in a run alone |
| mux2 configuration | about 22 | 688 s for mux2_window and 660 s for its fault on one core each |
| serialiser, pad, model, logic, faults, tests and builds | the rest | |

The link's transistor lane grew from 15 to 18 CPU minutes a corner (commit fe030b3) to 19 to 24 with the extracted pad_esd and to 22 to 27 with the extracted mux2_latch (doc/notes/ci-link-time-out.md), since every drawn cell brings its wiring capacitors and nodes into the lane.

## 3 Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | flow at 30 % core utilisation and a placement density of 0.40, on a copy of commit 4759fba with two threads | detailed routing's first pass still found 4,064 violations against 4,283 at 40 %, and the global route took as long (13.4 CPU minutes); no gain, stopped during detailed routing |

The rows and their sample counts are the specification's, and the drawn cells' extraction is what the lane must simulate, so neither is cut. The remaining ways are a smaller lane_logic (the sixteen table lookups run at 125 MHz and hold 2,475 four-input muxes; eight lookups at 250 MHz would halve them), or a cheaper transistor lane. Neither was tried in this issue.
