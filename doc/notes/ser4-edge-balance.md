# ser4 pulse width and Q/QB skew

## 1 Failure

With equal NMOS and PMOS pulse devices (1.8 um) and a 2.5/5 um output inverter, an isolated one at Q was 566 ps wide against the 500 ps slot, and Q crossed QB 84 ps away from QB's own crossing at typical. The gate node is pulled down through two NMOS and up through two PMOS, and the PMOS pulse device cannot grow past the 6 fF budget on PB, so the node fell fast and rose slowly.

## 2 Fix

The NMOS stack was made weaker (1.0 um pulse, 1.5 um data) and the PMOS data device wider (5 um), which brings the gate node's two edges close. The output inverter is 3/5 um. At typical the slot is 490 ps wide and the Q/QB skew is 6.5 ps. The Q rise (78 ps, 20 to 80 %) is still slower than the fall (55 ps).
