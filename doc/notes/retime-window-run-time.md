# retime_window: run time of the retiming bench

## 1 Failure

The first cut of the retiming bench carried eight shifted 250 MHz domains, each a copy of div2, the four 1 mm lines with their eight ck250buf taps, one segment with its legs and pads, on one pulse_gen, so that one transient gave eight steps and pulse_gen saw the lane's eight ser4. One transient of 42 ns took 9.7 CPU minutes at typical, and a corner needs three or more of them.

## 2 Cause

Two effects added up. The deck had taken `.options klu` from the slots bench, and with the kit's pad diodes KLU needed 10 Newton iterations per time point against 3.6 with ngspice's default solver (the diodes' internal nodes are described in the note "slots: the pad diodes stop the transient"). With the default solver, a 12 ns run of one domain took 8.6 s, and one of eight domains at eight shifts took 153 s, 2.2 times what eight separate domains cost. The eight domains switch at eight sets of times, so every time step solves the whole matrix, and the matrix grows faster than linearly in cost with its size.

## 3 Fix

Every step is a transient of its own with one domain, and the other seven segments' ser4 cells load the pulse lines as one instance of seven with their data inputs held. The lane's div2 and its dummy on the pulse side are capacitors of their clock-input charge, and pulse_gen's CK0 and CK180 inputs on the domain's own clkbufs likewise. Every run measures the charge into the real pins (pulse_gen on the pulse side, div2 in the domain) and fails when a stand-in is more than 15 % from it. The runs of section 4 read 67.2 to 68.6 fF at pulse_gen's pins against 67.6 and 67.3 fF, and 2.75 to 2.83 fF at div2's against 3.0 fF. The deck runs without KLU.

The edges are searched rather than scanned. The nominal step gives the change times of the four ser4 inputs against P0, and from them the shift at which each change reaches the centre of the slot that reads it, less 100 ps for ser4's data path. Each side is bracketed by two steps 40 ps either side of that prediction and then halved to 10 ps or less. A side whose outer step is still error-free moves out by 100 ps steps up to 1500 ps.

## 4 Results

One step of 42 ns (64 bits compared) takes 25 to 35 CPU seconds. `signoff sim signoff/lane.toml retime_window --corner typical,slow,fast -j 2` on commit 1e2a4b2 needed 11, 13 and 11 steps and 5.4, 6.3 and 6.3 CPU minutes at typical, slow and fast, two corners at a time on a shared eight-core machine. The interior of the window is sampled only by the nominal step and the inner probes, so an error-free gap inside the window would not be seen. The ser4 inputs' change times move exactly with the shift, which leaves no mechanism for such a gap.
