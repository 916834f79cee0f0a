# segment_skew: transient stops with the working-tree pad_esd

## 1 Failure

With the uncommitted pad_esd of the working tree after commit 475032a (pw2nd diode of 33.3 µm² and 151.6 µm, pd2nw diode of 180 µm² and 818 µm, no MIM capacitor), segment_skew gives no figure at any crossed corner. ngspice stops the transient with "Timestep too small" between 2.5 and 12.6 ns, and the bench then fails on its missing crossings. The same deck with the same cell also stops at the locked typical corner (`signoff sim signoff/lane.toml segment_skew --corner typical`, at 2.53 ns). With the committed pad_esd it runs at all four crossed corners (run B of `doc/crossed_corners.md`).

## 2 Cause

The pd2nw diode is the trigger. A probe deck with only the pad pair (two pad_esd, each pad fed from a pulse source through 50 Ω, 100 Ω across the pads) was run at typical with the diodes changed one at a time.

| pw2nd diode | pd2nw diode | MIM | Transient |
|---|---|---|---|
| 25 µm², 20 µm | 25 µm², 20 µm | yes | runs |
| 25 µm², 20 µm | 25 µm², 20 µm | no | runs |
| 33.3 µm², 151.6 µm | 25 µm², 20 µm | no | runs |
| 25 µm², 20 µm | 26 µm², 20 µm | no | stops |
| 25 µm², 20 µm | 25 µm², 818 µm | no | stops |
| 25 µm², 20 µm | 180 µm², 818 µm | no | stops |
| 33.3 µm², 151.6 µm | eight of 22.5 µm², 102.25 µm | no | stops |

The transient stops as soon as the pd2nw junction grows past the committed 5 × 5 µm, and splitting it into eight smaller instances does not help. Neither `.options method=gear` nor `gmin=1e-11` lets the failing probe finish. The cause inside the kit's pd2nw model was not found.

## 3 Fix

Not mended here, because pad_esd is being changed elsewhere. Until a pd2nw layout that simulates is found, every bench that carries pad_esd (segment_skew, the lane) stops with the working-tree cell, so the pad_esd change should be rerun in segment_skew at the three locked corners before it is committed.
