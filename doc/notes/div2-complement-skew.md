# div2: CK250AB late against CK250A

## 1 Failure

CK250AB fell 27 ps after CK250A rose. Cross-coupled inverters of a third of the stage-2 size between the two drivers brought it down only to 22 ps.

## 2 Cause

The true tap is driven from the slave node and the complement tap from the slave output inverter, which is one stage later. The cross-coupled pair acts only once the complement stage has started to move.

## 3 Fix

The true tap was made weaker (1.1 um n) and the complement tap stronger (2.0 um n), which puts both taps on the same instant. The worse of the two edges of the pair is now 7 ps at typical.

## 4 Superseded

With the last driver stage removed, CK250A comes from the complement tap and CK250AB from the true tap, and the taps are now 1.925 µm n (true) and 3 µm n (complement). The skew at the latch pins is given in the clock tree document, section 4.
