# ck250buf: complement crossing early at the capture edge

## 1 Failure

With div2's true and complement taps kept at their old ratio (1.65 µm and 3 µm n) and ck250buf at a P/N of 2.4, the local CKCB net fell 25 ps before CKC rose at typical, while the falling edge of CKC matched within 5 ps. A cross-coupled pair of 3 µm n and 7 µm p in ck250buf moved it by only 1.4 ps. These figures come from scratch decks of the ck250_tree circuit.

## 2 Cause

Each local net is driven from the other global line. CKC rises through the p-device of the stage fed by CK250AB, which comes from div2's true tap (two inverters after the slave), and CKCB falls through the n-device of the stage fed by CK250A, which comes from the complement tap (three inverters). The tap sizes had been set for the old output, in which the complement was one stage longer as well. The sum of the skews at the two edges is fixed by the global lines, and the local P/N ratio only splits it between them.

## 3 Fix

The true taps of fa and fb went to 1.925 µm n and 4.2 µm p, with the complement taps at 3 µm n and 6.6 µm p, and the ck250buf P/N to 3 (8 µm n, 24 µm p). The cross-coupled pair stays at 2 µm n and 4.5 µm p. On commit d968fdc ck250_tree reads CKCB against CKC at +6.3 and -2.0 ps at typical and +11.3 and -4.4 ps at slow.
