# link: run time of the transistor lane

The first whole-lane run at typical took 18.4 CPU minutes for 108 ns. Most of the time went into device evaluation of the first mux2_latch (70 devices, 32 instances) and into small time steps.

Three changes brought it down. mux2_latch was redrawn with 24 devices. The sparse solver was replaced by KLU (`.options klu`), which cut a 6 ns test from 144 s to 106 s. The relative tolerance was raised from 1e-3, which cut a 12 ns test from 2,237 to 1,367 time points at 3e-3. The run was also shortened to 95 ns, by releasing reset before the first CK180 edge and by two lead-in cycles instead of three.

Several other settings were tried and dropped. Raising itl4 or trtol alone, the gear method, slower SEG driver edges, and sine sources in place of two pulse clocks made no useful difference in the 12 ns test. A maximum step of 50 ps instead of 25 ps was slower. Device bypass (`bypass=1`) saved 12 % in the 12 ns test, but the whole run then stopped at 76.5 ns with "timestep too small" in a pad ESD diode, with itl4 at 10 and at 25, so it is not used.

The tolerance was checked on the whole lane at typical, with the same stimulus, default tolerance against 4e-3 (no bypass in either). The table lists the figures.

| Figure | reltol 1e-3 | reltol 4e-3 |
|---|---|---|
| CPU time | 14.0 min | 8.0 min |
| Symbol errors | 0 of 134 | 0 of 134 |
| Worst eye height | 221.4 mV | 216.2 mV |
| Worst eye width | 0.516 UI | 0.531 UI |
| Level mismatch ratio | 0.958 | 0.953 |
| Energy per bit | 10.68 pJ | 10.69 pJ |

The relaxed tolerance reads the worst eye 5 mV lower, its width 0.016 UI wider and the ratio 0.005 lower, all far from their limits.

The first CI run at 4e-3 stopped at 30.1 ns at the fast corner with "timestep too small", blamed on a pad ESD diode. The same 33 ns at fast passed with gmin raised from 1e-12 to 1e-11 S, with rshunt of 1e12 ohm, with the tolerance at 3e-3, or with the gear method, and failed again unchanged. gmin of 1e-11 S was kept, because it was the cheapest of the four; it adds 10 pA at 1 V across each junction, far below the leakage of the dynamic nodes.

With the package model in place the fast run stopped again at 78 ns, and gmin is now 1e-10 S (doc/notes/link-fast-time-step.md).

Once tx_analog's clock routes were separated from its pins, the typical run stopped at 64.4 ns at 4e-3 with "timestep too small" in an extracted pad diode, with trtol 15 and with trtol 7, while the pads sat 0.8 V inside the rails. The tolerance is now 2e-3 (doc/notes/tx_analog-clock-pin-case.md).
