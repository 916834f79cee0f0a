# div2: CK250B early against CK250A

## 1 Failure

With dummy gates already making up the 32 latch inputs that CK250B lacks, CK250B still rose 982 ps after CK250A instead of 1000 ps, and a larger dummy barely moved it.

## 2 Cause

The D input of the CK0 flip-flop hung on the true tap of the CK180 flip-flop. While CK180 rises, CK0 is low, so that master is open and its node and NAND gates load the tap. The CK0 flip-flop tap carries no such load, so it ran 13 ps ahead.

## 3 Fix

Small state buffers now take the fa taps to the D inputs, and the fb taps carry the same buffers as dummies. CK250B follows CK250A by 1004 ps at typical.
