# blocks: pad diodes in the step-response run

The model's channel step response was first run with two pad_esd cells at the pads, 50 Ω a side and an ideal supply. At typical the run stopped at 1.17 ns, just after the step, with "timestep too small" on the supply branch. With 0.1 Ω between the supply and the diodes it finished, but 50 ns took 8.4 CPU minutes and wrote 133,560 time points.

The cause is the kit's diode model. Its series resistance is under a picoohm (rs_int of 600e-12 in the model subcircuit), which leaves an internal node with a time constant of far below a femtosecond. Both integration methods then cut the step to keep that node's local error in bounds. A 3 ns test took 4.6 CPU seconds with an ideal supply and gmin of 1e-11 S, 6.7 s with the gear method and 48 s with the link bench's tolerances, against 0.6 s with the same diodes given rs_int of 0.

The step run now takes the pads as the capacitance of pad_esd at mid-rail at the bench's corner. blocks/pad.sp measures it by an AC run at 1 GHz, as benches/pad_cap.sp does, and lane.py writes it into step_pad.spice for blocks/step.sp. The model is linear in the pads, so a diode's capacitance over the signal swing is the only part of it that the step response could carry. The 60 ns step run takes about 3 CPU seconds.
