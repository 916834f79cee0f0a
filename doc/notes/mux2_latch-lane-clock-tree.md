# mux2_latch under the lane's clock tree

## 1 Failure

mux2_droop was judged with 120 fF behind 200 Ω on each clock line, a load that the lane does not have. With the lane's pins lumped at the far end of each 1 mm line (`--at lane_clock=1`), the bench read 63.1 mV at slow, against 50 mV. That figure came from cycle 4, whose data edge was about 200 ps before CKC, inside the setup need of the same cells, where capture had already failed. The bench judged droop in every cycle whose data edge was more than 180 ps from the clock, and its setup steps of 100 ps could not resolve a change of 70 to 100 ps in the setup need. No run under the lane's load existed at fast_hot or at the hot crossed corners.

## 2 Bench

mux2_window now drives its clock pins through the tree of the clock tree plan. Each of the four lines is built as listed below.

| Stage | Model |
|---|---|
| div2 output | pulse source with 80 ps edges behind 100 Ω |
| 1 mm line | 100 fF, 100 Ω, 100 fF |
| taps at the far end | eight ck250buf, the bench's own and seven others, each of the seven with its segment's local load |
| local route | 15 fF, 15 Ω, 15 fF (150 µm) |
| pins | the four cells' clock pins of one segment |

The segment loads are parameters of the deck, computed from the pin count and the extracted pin loads (13.1, 14.0, 9.1 and 9.2 fF), and the run stops when the pins that it measures on one cell differ from them by more than 10 %. Local A and AB carry 100.6 and 104.4 fF, and so do local B and BB, where a capacitor of four CKC (CKCB) pins stands in for the dummy gate load that is not drawn yet. All eight taps sit at the far end of the line, which is the slowest arrangement. The old lumped modes (120 fF, lane_clock) were removed.

A cell has captured in a cycle when Y holds the expected value at the centre of both read windows. Droop is judged only in cycles in which both the same and the delayed cells captured and whose data edge lies at least 50 ps beyond the larger setup (or hold) need of the two. A run that finds no such cycle on either side of the window fails, and so does a walk that passes its last step, since its need would then be only a bound. The worst droop is printed with its node, cycle and data offset. The data offsets step by 15 ps from 300 to 90 ps before CKC, after three at 500, 420 and 360 ps, and from 500 ps after CKC to 75 ps before it on the hold side, two cycles of each for both polarities.

The read windows stay 0.5 to 1.5 ns and 2.5 to 3.5 ns after the clock edge at div2 (1 ns later for the delayed cells), so the delay of the tree counts against them. `mux2_read_ok` and `mux2_delayed_read_ok` report whether Y held its value through every window of the judged cycles. In the slots bench on 09203f4 (a scratch copy that wrote the clock and pulse waveforms), the P0 slot opened 751 ps after CK250A at div2 at typical and 685 ps after it at slow, and the other slots 0.5, 1.0 and 1.5 ns later. The bench's windows therefore open 185 to 250 ps before ser4 reads, which is left for ser4's own setup.

## 3 Results

The figures below come from `signoff sim signoff/mux2.toml mux2_window --corner C -j 1` on commit 0445147 and from `python3 scripts/crossed.py --bench mux2_window --corner hot_sf --corner hot_fs --jobs 1` on the same commit. The "before" rows are the bench of 09203f4 with a scratch line that printed the worst node and cycle, with the signed-off 120 fF and with `--at lane_clock=1`.

| Figure | typical | slow | fast | fast_hot | hot_sf | hot_fs |
|---|---|---|---|---|---|---|
| CKC at div2 to CKC at the pins (ps) | 176.7 | 208.0 | 154.2 | 160.2 | 170.5 | 175.5 |
| CKC to Y (ps) | 250.9 | 310.2 | 195.1 | 190.7 | 235.6 | 211.6 |
| CKS to Y, delayed cells (ps) | 204.8 | 252.6 | 156.4 | 149.2 | 188.5 | 175.9 |
| select to B (ps) | 252.5 | 357.0 | 193.2 | 221.3 | 242.7 | 276.6 |
| setup need (ps) | 166.7 | 213.6 | 111.1 | 113.4 | 150.9 | 142.8 |
| hold need (ps) | -27.9 | -55.1 | -20.6 | -34.7 | -21.1 | -54.9 |
| mux2_hold_droop_mv | 37.3 | 46.8 | 36.0 | 42.7 | 47.6 | 39.2 |
| worst node, cycle, data offset | xdelayed.bl, 21, -228 ps | xdelayed.bl, 15, -264 ps | xdelayed.yb, 39, 245 ps | xdelayed.yb, 43, 18 ps | xdelayed.bl, 27, -208 ps | xdelayed.yb, 43, 0 ps |
| Y through every read window, same / delayed | yes / no | no / no | yes / yes | yes / yes | yes / yes | no / no |
| CKC to Y, 120 fF before (ps) | 242.9 | 303.9 | 193.9 | 189.1 | 224.2 | 214.4 |
| mux2_hold_droop_mv, 120 fF before | 34.3 (xdelayed.bl, 5) | 43.1 (xdelayed.bl, 1) | 33.5 (xdelayed.yb, 21) | 41.2 (xdelayed.yb, 21) | 44.2 (xdelayed.bl, 5) | 35.7 (xdelayed.yb, 21) |
| CKC to Y, lane lump before (ps) | 328.3 | 387.4 | 267.4 | 246.1 | 302.5 | 272.8 |
| select to B, lane lump before (ps) | 334.6 | 442.4 | 261.0 | 286.8 | 313.4 | 350.9 |
| setup need, lane lump before (ps) | 234.1 | none, capture failed | 161.7 | 139.5 | 175.6 | none, capture failed |
| mux2_hold_droop_mv, lane lump before | 40.1 (xsame.am, 21) | 63.1 (xdelayed.am, 4) | 42.3 (xsame.am, 21) | 45.0 (xdelayed.yb, 21) | 47.3 (xdelayed.bl, 1) | 39.8 (xsame.am, 21) |

The hot_sf and hot_fs "before" runs used the crossed configuration of 09203f4 with the same commands. The delayed cells' setup need equals the same cells' at every corner. The pins read 13.4 to 13.8 fF (CKC), 13.5 to 13.7 fF (CKCB) and 9.0 to 9.3 fF (CKS, CKSB), within 4 % of the parameters.

mux2_droop now holds at every mux2 corner, with slow at 46.8 mV. Its worst cycles captured with margin, and the nodes that set it are the delayed cell's bl and yb, which no keeper holds.

## 4 The am keeper's pull-down

MNAMKW was compared at 1.0 and 0.3 µm long under the new bench. The 1.0 µm cell was built in a scratch copy of commit 0445147 with cells/mux2_latch.sch and layout/mux2_latch.tcl of 7c1c401, the only two files that the change of c2e3b36 touched, and run with the same commands.

| Figure | slow, 1.0 / 0.3 | fast_hot, 1.0 / 0.3 | hot_sf, 1.0 / 0.3 | hot_fs, 1.0 / 0.3 |
|---|---|---|---|---|
| mux2_hold_droop_mv | 46.83 / 46.82 | 42.72 / 42.72 | 47.56 / 47.56 | no figure / 39.19 |
| setup need (ps) | 213.5 / 213.6 | 113.4 / 113.4 | 151.0 / 150.9 | below the last step / 142.8 |
| hold need (ps) | -55.0 / -55.1 | -34.7 / -34.7 | -21.1 / -21.1 | -54.9 / -54.9 |
| CKC to Y (ps) | 310.6 / 310.2 | 190.8 / 190.7 | 235.7 / 235.6 | not printed / 211.6 |

At typical and fast the two lengths also read the same droop (37.26 and 36.02 mV). Under the lane's clock the worst droop is never on am, so the keeper's length does not move it. The one difference is at hot_fs, where the 0.3 µm cell fails to capture one polarity at 111 ps before CKC (cycle 34), while the 1.0 µm cell captures every step down to the last, so its run stops with no setup need. The figure that was judged for 0.3 µm, 142.8 ps, is the pair that holds that cycle. The shorter keeper is kept, because it is the one that holds am at fast_hot and hot_sf in the note "mux2_latch: master hold at fast, 1.89 V, 85 C", and the capture that it costs at hot_fs lies 357 ps inside the 500 ps of the capture row. The hold steps should be carried below 90 ps before the next comparison, so that the 1.0 µm setup need at hot_fs is read and not bounded.

## 5 Clock to Y and the read windows

CKC to Y, counted from CKC at the pins, is 310.2 ps at slow against the 300 ps that the project takes for the ser4 read window, and 250.9, 195.1 and 190.7 ps at typical, fast and fast_hot. Select to B is 357.0 ps at slow. The tree adds 154 to 208 ps between div2 and the pins, so at slow Y crosses mid-rail 518 ps after CK250A leaves div2 and the A phase misses the bench's window, which opens at 500 ps. The B phase misses at typical for the delayed cells (Y2 reaches 80 % about 10 ps after the window opens), at slow and at hot_fs. In the lane the P0 slot opens 685 ps after div2 at slow, so Y still arrives before ser4 reads, with 167 ps left for ser4's setup. Neither margin has been compared with ser4's setup need.

The cause is the tree's delay, which was not in the budget of 300 ps, and the slower B path. Two fixes are open. The output stage of mux2_latch can be widened (MPY, MNY and the select devices MPYBC, MNYBC), which the note "mux2_latch layout" found limited by the yb wiring. The alternative is to take the tree's delay out of the read windows by moving div2's CK250A phase earlier against the pulses. The second is a change to div2 and the lane and was not tried here.

## 6 Sign-off

`signoff run signoff/mux2.toml -j 2` on commit 2813c95, whose bench equals that of 0445147, ended SIGNOFF PASS in 5 min 44 s and 11.3 CPU minutes. DRC read zero errors in both decks and LVS matched, mux2_droop read 36.01 to 46.82 mV over typical, slow, fast and fast_hot, and the planted fault mux2_keeper_clock_swap applied unchanged and was caught by mux2_droop at every corner (57.37 to 69.28 mV, 69.28 mV at slow). signoff kept the deck's ck250buf, which it does not list as a cell, and noted that the deck holds kit devices that are in no layout. The fault reads less than the 113.7 mV of the 120 fF bench, because cycles whose capture failed are no longer judged.
