# segment TXP against TXN skew at the slow corner

## 1 Observation

segment_skew at the slow corner gives 16.2 ps between the TXP and TXN leg outputs, against a design target of 10 ps. Typical (6.7 ps) and fast (9.1 ps) stay inside the target. The skew between segments of different weight is below 1 ps at every corner, because every predriver drives the same 33 gate slices.

## 2 Cause

Two parts add up. Both were measured in segment 6 (weight 32), with extra measures on a copy of the slow segment_skew deck.

| Part | Measured | Source |
|---|---|---|
| ser4 Q against QB at mid-rail | up to 8.1 ps, different in each slot | ser4 |
| predriver and leg, rising against falling leg output | 7.3 ps (216 ps against 209 ps from Q and QB) | predrv |

In leg_drive, where the predriver input comes from an 80 ps ramp through 250 ohm, the rising and falling delays of the same chain differ by only 1.1 ps at slow. In the segment, ser4 drives Q and QB with a 53 ps rising and a 43 ps falling edge (20 to 80 %), and the chain's delay follows its input edge, so the rising leg output is late.

## 3 Next step

The ser4 part is larger at typical (10.3 ps) and fast (13.1 ps) than at slow, and there the chain's own imbalance partly cancels it. The ser4 part must be removed in ser4 itself, because it differs from slot to slot. The chain can then be rebalanced against ser4's real edges by widening the stage 2 pfet further.
