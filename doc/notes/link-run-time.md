# link: run time of the transistor lane

The first whole-lane run at typical took 18.4 CPU minutes for 108 ns. Most of the time went into device evaluation of the first mux2_latch (70 devices, 32 instances) and into small time steps.

Three changes brought it down. mux2_latch was redrawn with 24 devices. The sparse solver was replaced by KLU (`.options klu`), which cut a 6 ns test from 144 s to 106 s. The relative tolerance was raised from 1e-3 to 3e-3, which cut a 12 ns test from 2,237 to 1,367 time points and from 129 s to 59 s. Raising itl4 or trtol alone, changing the integration method to gear, slowing the bench edges, or replacing two pulse clocks with sine sources made no useful difference in the same 12 ns test.

A tolerance of 3e-3 moves node voltages by a few millivolts, small against eye heights of about 100 mV. The comparison of a whole run at both tolerances is recorded in the README's table of results.
