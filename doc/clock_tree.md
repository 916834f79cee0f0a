# aster-lane 250 MHz latch clock tree

## 1 Design

div2 drives four 250 MHz lines across the segment row: CK250A and CK250AB (capture of all 32 latch muxes, select of streams 0 and 1) and CK250B and CK250BB (select of streams 2 and 3). Each line is about 1 mm long. Until now the drawn mux2_latch clock pins hung directly on these lines, so div2 drove about 565, 595, 146 and 147 fF at the far ends, and A and B were loaded 420 fF apart.

Each line now feeds one local buffer, ck250buf, in each of the eight segments, so the 1 mm route carries eight equal buffer inputs on every line. Each ck250buf drives only the pins of its own segment over a short local route. The B and BB buffers also drive a dummy gate load equal to the four capture pins that they lack, so every local net, true and complement, A and B, carries the same load behind the same two stages.

```
div2 ─► CK250A  ══ 1 mm ══╦═ seg 0 ─► ck250buf ─► 4 CKC + 2 CKS
                          ╠═ seg 1 ─► ck250buf ─► 4 CKC + 2 CKS
                          ╚═ ...  (eight taps)
div2 ─► CK250B  ══ 1 mm ══╦═ seg 0 ─► ck250buf ─► 2 CKS + dummy of 4 CKC
                          ╚═ ...
(CK250AB and CK250BB likewise, with the CKCB and CKSB pins)
```

## 2 Stages and sizes

ck250buf is two inverters, so each local line keeps the polarity of its global line.

| Device | W / L (µm) | Reason |
|---|---|---|
| MP1 / MN1 | 3.4 / 0.15, 1.5 / 0.15 | about 9 fF of input, so eight taps add about 70 fF to the line; P/N 2.3 |
| MP2 / MN2 | 18 / 0.15, 8 / 0.15 (two fingers) | 20-80 % edge near 60 ps at slow into about 90 fF; fanout about 5 from MID |

div2's output inverters (24 / 66 µm) were sized for about 600 fF. With about 270 fF on every line (200 fF of route and eight taps) they can be reduced, and the 96 fF CK250B and CK250BB dummies inside div2 are no longer needed, since every line now carries the same taps. The dummy load at the B buffers is a leaf cell of kit MOS gate capacitance sized from the drawn cell's extracted pins.

## 3 Loads

The loads follow from the pin count of one segment and the drawn mux2_latch's extracted pins (13.1 fF CKC, 14.0 fF CKCB, 9.1 fF CKS, 9.2 fF CKSB, measured by mux2_window on c2e3b36). Every bench that holds a clock line takes its load from these counts and pins.

| Net | Pins in one segment | Pin load | Local route (150 µm, estimate) | Dummy | Total |
|---|---|---|---|---|---|
| local A | 4 CKC + 2 CKS | 70.6 fF | 30 fF | none | 100.6 fF |
| local AB | 4 CKCB + 2 CKSB | 74.4 fF | 30 fF | none | 104.4 fF |
| local B | 2 CKS | 18.2 fF | 30 fF | 52.4 fF (4 CKC) | 100.6 fF |
| local BB | 2 CKSB | 18.4 fF | 30 fF | 56.0 fF (4 CKCB) | 104.4 fF |
| global, each line | 8 ck250buf inputs | about 70 fF | 200 fF (1 mm, 100 Ω) | none | about 270 fF |

The farthest pin is taken with all eight taps lumped at the far end of the 1 mm line, which is the slowest arrangement.

## 4 Expected timing and energy

A first-cut run of these sizes behind div2 (schematic of 1f8451b), with the CK0 and CK180 phases through 100 Ω with 80 ps ramps, eight buffers at the far end of each 1 mm line and 91 fF on each local net, gave the figures below. It was a scratch deck, not kept in the project; the cell's own bench replaces it.

| Figure | Typical | Slow | Fast | Today's lane load at the far end |
|---|---|---|---|---|
| CK180 to the farthest local pin | 628 ps | 789 ps | 516 ps | 560 / 693 / 467 ps |
| of which the local buffer | 135 ps | 171 ps | 110 ps | none |
| 20-80 % rise at the farthest pin | 52 ps | 63 ps | 44 ps | 163 / 178 / 151 ps |
| CK250B after CK250A at the pins | 1010 ps | 1013 ps | 1008 ps | 954 / 951 / 958 ps |
| CK250AB against CK250A at the pins | 11 ps | 10 ps | 7 ps | -1 / 5 / -3 ps |

The capture edge moves 70 to 100 ps later against CLK250, so clk250_to_capture_ns is expected near 3.62, 3.50 and 3.71 ns, inside 3.5 ± 0.3 ns. CLK250's own delay chain is left as it is unless the run says otherwise.

The scratch deck drew 3.34 mA at typical against 1.81 mA with today's load at the far end, so the tree adds about 2.8 mW, or 0.7 pJ per bit at 4 Gb/s. Removing div2's B dummies and shrinking its output stage takes back part of that. The lane's energy per bit (11.6 pJ at typical) is expected near 12.3 pJ, against 80 pJ.

## 5 Start-up

While RST_N is low, div2 holds CK250A and CK250B low and their complements high. The buffers are non-inverting, so every capture pin is low and every CKCB pin high through reset, as before. The first CK250A edge after release passes one buffer delay later than it did, and the lane bench launches SEG from the simulated CLK250, so no stimulus moves with it.

## 6 Benches

| Bench | Clock load |
|---|---|
| ck250_tree (the cell's own) | div2, the 1 mm lines, eight ck250buf on each, one segment's extracted pins at one tap and the rest from the pin count |
| div2_start | the same tree |
| mux2_window | one ck250buf per line, driven through the 1 mm line with the other seven taps, with the segment's pins from the pin count |
| slots | the same tree as tx_analog |
| retiming window | one segment with its four mux2_latch cells and four ck250buf, clocks shifted against the pulses |
