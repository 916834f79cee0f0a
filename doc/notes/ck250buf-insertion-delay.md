# ck250buf: select edges late behind a weak line driver

## 1 Failure

The first build of the one-stage tree drove each 1 mm line from div2's former stage-2 inverter (8 µm n, 18 µm p) into eight ck250buf pairs of 4 µm n and 9 µm p. In a scratch deck of the ck250_tree circuit the farthest CKC pin rose 649 ps after CK180 at typical and 811 ps at slow, against 566 ps at typical with the latch pins hung directly on the lines. The 20-80 % rise at the pin was 125 ps at typical and 146 ps at slow, and the stream 0 and 1 mux outputs changed up to 1.867 ns after P0 at slow, 133 ps inside the end of their window.

## 2 Cause

The line driver saw about 600 fF with an input of about 40 fF, so its edge at the line was 184 ps at typical, and the small local pairs turned that slow input into a slow local edge. div2's clock inputs also still had four inverters before the flip-flops, which the old sizing had used to set the cell delay.

## 3 Fix

The line drivers are 16 µm n and 38 µm p in four fingers and the ck250buf drivers 8 µm n and 24 µm p. Two inverters were taken out of each of div2's clock inputs (cp from the input inverter, cn from the pin). On commit d968fdc ck250_tree reads the farthest pin 545 ps after CK180 at typical and 681 ps at slow, with 69.5 and 80.5 ps edges, and a spare of at least 288 ps to every mux window edge.
