# blocks: run time and reference of the timing run

## 1 Run time

The first leg run put one `segment` of each weight, latch muxes included, behind bench pulses, with 1 ps of maximum step over 7 ns. It took 5.0 CPU minutes at typical. The latch muxes start from whatever the operating point gives, so the first clean quarter-rate period began only at 5 ns of the 7 ns run.

The run was rebuilt below the latch muxes. Each ser4 takes static data through the mux output stand-in of benches/ser4_slots.sp, so Q runs 1010 from the first pulse on. The eight ser4 of the lane are all used, as the six weights and two more 32-unit segments, and they load the real pulse_gen, clock buffers and both dividers. The static legs for the resistances moved to an operating-point run of their own (blocks/legs_dc.sp, under a CPU second). The table lists the timing run at typical over 6.6 ns.

| Maximum step | Static legs in the run | CPU time | 32-unit leg edge | 32-unit rise / fall delay | Slot 0 at the pad |
|---|---|---|---|---|---|
| 5 ps | yes | 58.6 s | 23.07 ps | 164.7 / 174.0 ps | 302.3 ps |
| 10 ps | yes | 40.8 s | 24.16 ps | 165.1 / 174.5 ps | 303.0 ps |
| 20 ps | yes | 31.2 s | 26.05 ps | 166.5 / 174.5 ps | 304.7 ps |
| 10 ps | no | 34.5 s | | | |

The 10 ps step was kept. It reads the leg edge 1.1 ps slower and the delays and slot starts within 0.7 ps of the 5 ps run, which moves no eye by a measurable amount at 500 ps a UI. All four block runs together take about 40 CPU seconds.

## 2 Slot start reference

The model starts slot k at t_launch + slot_start_s_k and adds each leg's own delay from the ser4 Q edge. The slot starts are measured at the 32-unit pads, so they already hold that leg's delay, which would then count twice (about 170 ps). lane.py therefore writes slot_start_s_k as the latency from the launching CLK250 rise to P0, plus the pad crossing from P0, less the 32-unit leg's mean delay. At typical this gives 4.385, 4.885, 5.385 and 5.885 ns.
