# CI on a machine of two cores

## 1 Figure

CI must end inside its 120 minutes on a machine of two cores. It does not.

`.ci/run` on a clean clone of commit 9932c19, with an empty HOME and held to two cores of this machine (`taskset -c 0,1`, so signoff's `-j` and the flow's threads were both 2), took 168.2 minutes of wall time and 327.8 CPU minutes (324.8 user and 3.0 system, from `time`). It passed: 509 tests, and lane, serialiser, pad and mux2 each ended SIGNOFF PASS, with the same figures as the CI run of 1b72795. While it ran, the other six cores held the runs of section 3, which share the memory and caches but not the two cores.

On all eight cores the same work took 62.8 minutes and about 319 CPU minutes (CI run of 1b72795, whose circuits, benches and logic 9932c19 keeps; it shared the machine with a release run).

## 2 Where the time goes

The two-core run above, item by item. The wall times are those that signoff printed for each item; the configurations ran side by side, so their wall times overlap.

| Part | Two-core run | Source |
|---|---|---|
| build, 509 tests and the drawn cells | under 3 minutes before the sign-offs began (the lane's items took 9,939 s of the run's 10,092 s); the tests alone 75 s | the run's log |
| serialiser, pad and mux2 configurations | all three ended SIGNOFF PASS by minute 46; mux2's spec 1,336 s and its fault 1,236 s of wall time | signoff's item times |
| link, transistor lane, three corners | 27.9, 26.2 and 28.6 CPU minutes at typical, slow and fast | lane_cpu_minutes |
| slots, 30 samples | about 1.8 CPU minutes a sample (215 s for two samples at slow on one core, beside the other runs of section 3; attempt 5) | not printed by the bench |
| rail, three corners | 10.3, 10.9 and 9.9 CPU minutes | rail_cpu_minutes |
| flow, two threads | 63.2 minutes of wall time and 91.7 CPU minutes, started 98.7 minutes into the run | flow's wall_minutes and cpu_minutes; start from the process table |
| lane's sign-off | spec 9,567 s, faults 372 s of wall time | signoff's item times |

The flow is the last of the lane's runs, so on two cores it starts only once the links, the slots samples and the rail runs have started, and its hour on two threads then stands mostly alone at the end of the run: it began 98.7 minutes in, shared the two cores with the last rail run, and ended about 6 minutes before the lane's faults did.

The specification fixes what must run: the transistor lane at three corners, 30 slot samples, the drawn cells' rows on their extracted netlists with a planted fault each, and the stock flow on the logic it describes (sixteen lookups a word at 125 MHz). In the run above the link, the flow and the rail alone took 206 CPU minutes (82.7, 91.7 and 31.1), the slots samples about 54 more (1.8 a sample, as above) and the mux2 configuration about 31 (attempt 4 of section 3). Two cores cannot give that inside 120 minutes.

## 3 Attempts

Attempts 2 to 5 ran on copies of the named commits, outside CI, on cores that the two-core run of section 1 did not use; attempt 1 ran in an earlier session.

| Attempt | Change | Result |
|---|---|---|
| 1 | flow at 30 % core utilisation and a placement density of 0.40, on a copy of commit 4759fba with two threads | detailed routing's first pass still found 4,064 violations against 4,283 at 40 %, and the global route took as long (13.4 CPU minutes); no gain, stopped during detailed routing |
| 2 | flow's antenna margin on the global routes raised from 20 % to 30 % (flow/antenna.tcl), copy of 9932c19, four threads | detailed routing reached 0 violations, and then 12 antenna violations remained against 13 at 20 %, so the second routing call with its own pin access stayed; no gain, stopped there |
| 3 | device bypass in the link deck (`.options bypass=1`), copy of 1b72795, the three corners side by side on three cores | the transistor lane took 22.8 CPU minutes at typical against 27.4 for a run without bypass at the same time (17 % less); slow 19.8, fast 26.2. All corners ran to the end with 0 errors, but energy per bit read 11.66 / 9.92 / 14.45 pJ against 11.61 / 9.62 / 14.03 without bypass (the run at typical and the CI run of 1b72795, which agree to the last digit), 3 % high at slow and fast, and at typical the sampling phase moved from 0.922 to 0.938 UI and model_error from 1.37 to 2.87 %. Not taken: the saving is small and it moves the figures it is meant to measure |
| 4 | step limit of the mux2_window deck raised from 10 ps, copy of 1b72795, one run a corner | 25 ps: 108 s against 266 s at typical, but the droop at fast read 42.46 mV against 43.33 mV, an optimistic error, so it was dropped. 20 ps: 197 / 192 / 194 s against 266 / 323 / 331 s at typical / slow / fast (the five runs other than 10 ps at typical side by side, that one earlier beside fewer runs), droop 34.47 / 43.26 / 43.46 mV against 34.26 / 43.07 / 43.33 mV, CKC to Y within 0.3 ps. That would save about 11 of the mux2 configuration's 31 CPU minutes (spec and fault), about 6 minutes on two cores against the 48 that are missing, and it was not taken, so the mux2 figures stay those of the signed-off deck |
| 5 | step limit of the slots deck raised from 10 ps to 25 ps, copy of 1b72795, two samples at slow | 109 s against 215 s, but the slot spread read 0.0258 and 0.0280 UI against 0.0279 and 0.0299, lower by 0.002 UI, on the row whose slow corner is already over the plan's design target; dropped |

Two-thread flow on 9932c19 (`python3 flow/run.py` on a clean clone, cores 2 and 3, with the two-core run and the runs of attempts 3 and 4 on the other cores): 52.2 minutes of wall time and 92.9 CPU minutes, with the same routed block and figures as the CI run of 1b72795 (0 violations after 11 passes in 2 calls, setup +0.205 / +0.631 ns, hold +0.110 / +0.194 ns, 14,520 cells).

## 4 What would meet it

No change that keeps the specification's runs and their accuracy brings the run under 120 minutes on two cores: attempts 3 and 4 together would save about 25 CPU minutes, and the run is 48 minutes over, which on two cores is about 96 CPU minutes. Meeting it needs one of: a CI machine of more cores; the lane's transistor runs or the flow moved out of the per-commit CI into a scheduled run, which the project's rules for CI do not allow (only what `signoff/pending` lists may be left out); or fewer corners or samples in CI, which would ease the specification. Each of these is a decision for the owner of the specification and its lock, not a repair in the lane, so `ci-two-cores` stays in `signoff/pending` with the figure of section 1.
