# link: operating point through the package model

## 1 Problem

With the package model in the link bench (1 nH and 0.1 Ω in each of VDD and VSS), ngspice under KLU found no operating point at full supply. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient fallback (10 µs in steps of 100 ns) had not finished after 27 CPU minutes at typical. The same deck with the IP on an ideal supply converges directly in 8 s.

## 2 Attempts

The table lists what was tried on an operating-point copy of the deck at typical, unless a corner is named.

| Change | Result |
|---|---|
| `.nodeset` on the package nodes | source stepping completes (40 s), but not with other decap damping values |
| `.nodeset` on the node between vip and the inductor | ngspice stops with "out of memory", because KLU cannot place a nodeset on a node that carries only branch elements |
| `itl1=1000 itl2=500` | dynamic gmin stepping completes at typical (45 s) and slow (26 s), true gmin stepping at fast (373 s) |
| Sparse solver in place of KLU | converges directly, but the transient runs twice as long |
| Resistor across each inductor | converges with 5 Ω and 100 Ω, fails with 20 Ω and 1 kΩ |
| Lossless line (50 Ω, 20 ps) in place of each inductor | fails |

None of these held at every corner without changing the package. The operating point at full supply still fails with the pad diodes on the kit's ESD models, so the diodes' series resistance is not its cause.

## 3 Fix

The IP's supply source vip now rises from zero to VDD in a raised-cosine ramp over 8 ns. The operating point is taken at zero supply, where it converges, and the smooth ramp leaves the package little to ring. Reset is released at 10.5 ns, 2.5 ns after the ramp and 0.5 ns before a CK180 rise, and the run is 105 ns long instead of 95 ns, so that the same symbols are compared. The bench drivers stay on their own supply from the start, and SEG holds the mid code throughout the ramp.
