# sst_leg dummy gate slices

## 1 Problem

The first leg carried `32 - weight` dummy slices, so that every predriver drove the gate of 32 unit slices. For the 32-unit leg this is a multiplier of zero, and ngspice stops on the kit's MOS subcircuit with `unknown parameter (-nan)` for `delvto`, a value that the kit computes from the multiplier.

## 2 Fix

Every leg now carries `33 - weight` dummy slices, so all legs present 33 slices of gate and the 32-unit leg keeps one dummy. The extra slice costs about 3 % more load on the predriver, which is the same for every segment and so adds no skew. The dummies have their drain, source and body on their own rail and draw no current.
