# CI: the link bench past signoff's time-out

## 1 Failure

The CI run of commit aed6042 failed with exit code 2 after 2682 s. The part of its output that was kept shows signoff/pad.toml and signoff/serialiser.toml ending SIGNOFF PASS, and make stopping on the status of the lane's sign-off, whose own lines were not in that part.

## 2 Cause

The lane's drawn cells made the transistor lane slower. A clean clone of aed6042, run with `.ci/run` held to two cores, measured the link bench's transistor lane at 19.2, 18.6 and 24.0 CPU minutes at typical, slow and fast (lane_cpu_minutes), against 16.2, 15.1 and 17.8 on commit fe030b3 before the extracted pad_esd. With the extracted mux2_latch as well (`signoff sim signoff/lane.toml link` on the tree of commit 41fb5cd) it read 23.6, 21.5 and 26.6 CPU minutes.

signoff times each run of a command bench on the wall clock, and the link bench allowed 30 minutes. The flow bench runs OpenROAD with one thread a core while signoff also fills every core with other runs, so a link run that shares its core takes up to twice its CPU time on the wall. A link run at fast then passes 30 minutes. The run of section 1 printed no line of the lane, so this cause is inferred from the two-core run and the figures above; it was not read in the failed run's output.

## 3 Fix

The link bench's time-out is 90 minutes and the rail bench's 30 minutes, more than three times each bench's CPU time, in signoff/lane.toml (commit ff41ee2). No row, limit or bench content changed.
