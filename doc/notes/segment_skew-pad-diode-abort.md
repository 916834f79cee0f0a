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

The transient stops as soon as the pd2nw junction grows past the committed 5 × 5 µm, and splitting it into eight smaller instances does not help. Neither `.options method=gear` nor `gmin=1e-11` lets the failing probe finish. The probe did not show the cause, which doc/notes/slots-pad-diode.md traces to the kit diode's picoohm series resistance.

## 3 Fix

pad_esd now uses the kit's ESD diode models (diode_pw2nd_05v5_esd and diode_pd2nw_05v5_esd), which drop that series resistance and put 1.1 Ω in series instead. Their area is entered divided by 1.54, because the models scale it by that factor, so the capacitance is unchanged. segment_skew then runs at typical (0.28 ps across the weights, 6.78 ps TXP against TXN) and at all four crossed corners (run C of doc/crossed_corners.md).
