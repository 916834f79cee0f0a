# segment TXP against TXN skew

## 1 Design

The TXP and TXN legs of a segment are driven from Q and QB of one ser4 through two identical predrivers. At every bit change one leg output rises while the other falls, so the skew between them is the Q/QB crossing error plus the difference between the predriver's delays for a rising and a falling input. The design target is 10 ps at typical, slow and fast, as read by segment_skew (txp_txn_skew_ps).

## 2 Cause

The first segment_skew runs gave the figures below. The skew between segments of different weight stayed below 1 ps at every corner, because every predriver drives the same 33 gate slices.

| Corner | txp_txn_skew_ps | ser4_q_qb_skew_ps |
|---|---|---|
| typical | 6.8 | 10.3 |
| slow | 16.2 | 8.1 |
| fast | 9.1 | 13.1 |

Two parts added up, both measured in segment 6 on a copy of the deck with extra probes.

| Part | Measured at slow | Source |
|---|---|---|
| Q against QB at mid-rail | −2.1 ps after a repeated bit, +8.4 ps after a changed bit | ser4 |
| predriver and leg | 5 ps, rising leg late | predrv, following a 53 ps Q rise against a 43 ps QB fall |

The ser4 part depended on the bit the slot had sent a frame earlier, because the inner node of the idle stack floated and was shared with xq or xb when the slot opened (ser4-edge-balance.md, section 3). It was therefore not a fixed offset that the predriver could take out. The predriver part follows the input edge. In leg_drive, with an 80 ps input ramp, the rising and falling delays of the chain differ by about 1 ps, but Q rose more slowly than QB fell.

## 3 Fix

ser4 now presets each inner node from the slot's own data, and its data devices and output inverters were re-sized so that Q and QB cross together and have nearly equal edges (ser4-edge-balance.md, section 4). The predriver's stage 2 pfet (M3) was then widened from 14.5 to 14.8 um, which moves the rising leg earlier by about 1 ps at every corner (predrv-rise-fall-balance.md).

## 4 Results

The figures below come from `signoff sim signoff/lane.toml segment_skew --corner C` on the schematic netlists.

| Corner | txp_txn_skew_ps | ser4_q_qb_skew_ps | seg_skew_ps | CPU time (s) |
|---|---|---|---|---|
| typical | 0.54 | 1.64 | 0.27 | 185 |
| slow | 7.40 | 2.97 | 0.51 | 184 |
| fast | 1.66 | 4.39 | 0.85 | 187 |

At slow the rising leg output trails the falling one at every crossing. Part of the slow figure is the bench's own time step: the same deck with its maximum step cut from 10 ps to 2 ps reads 5.4 ps at slow.

The drawn ser4 adds about 10 fF to each of xq and xb (layout-ser4.md). On a copy of the deck reduced to segment 6, with that load added, the TXP/TXN skew moved by 4 to 6 ps toward an early rising leg, the most at fast, where it reached 7 ps. The extracted cell is therefore expected to read highest at fast rather than at slow.

## 5 Extracted ser4

With the drawn ser4 in every segment (signoff/lane.toml carries its layout key), segment_skew read 1.4, 11.2 and 3.6 ps at typical, slow and fast, because the cell's wiring slows Q's rise more than its fall at slow. The bench's maximum step was cut from 10 ps to 2 ps for these runs, because at 10 ps the slow figure moved by 2 ps with device order. The predriver's M3 was then trimmed to 15.6 um (predrv-rise-fall-balance.md). The figures below come from `signoff sim signoff/lane.toml segment_skew --corner C` on the extracted pulse_gen and ser4, with M3 at 15.6 um.

| Corner | txp_txn_skew_ps | ser4_q_qb_skew_ps | seg_skew_ps |
|---|---|---|---|
| typical | 2.88 | 0.96 | 0.19 |
| slow | 7.86 | 6.62 | 0.53 |
| fast | 5.73 | 5.78 | 0.72 |

The rising leg output leads at typical and fast and trails at slow. The same bench on the schematic ser4 (`--schematic`), with M3 at 15.6 um and the 2 ps step, reads as follows.

| Corner | txp_txn_skew_ps | ser4_q_qb_skew_ps | seg_skew_ps |
|---|---|---|---|
| typical | 0.56 | 1.79 | 0.20 |
| slow | 7.36 | 2.82 | 0.53 |
| fast | 1.56 | 4.53 | 0.73 |

Both views hold 10 ps at every corner.
