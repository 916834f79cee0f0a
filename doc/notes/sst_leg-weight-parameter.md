# sst_leg weight parameter and xschem

## 1 Problem

The leg is one schematic for every weight, so its device multipliers are expressions of a `weight` parameter. xschem 3.4.7 writes no parameter on the `.subckt` line of the top-level schematic it netlists. A matching symbol with `template="name=x1 weight=32"` beside the schematic is read, but only for the pin order, and a parameter in the symbol's `format` string is dropped as well.

## 2 Fix

The default is placed in the schematic's SPICE property (`S {.param weight=32}`), which xschem copies into the subcircuit body. ngspice-45 lets an instance line such as `xlegp gp TXP VDD VSS sst_leg weight={weight}` override a `.param` of the subcircuit, and a leg instanced without the parameter takes 32. This was checked with a resistor subcircuit instanced with weights 4, 1 and the default, nested one level as in the segment.

## 3 Caveat

The netlist line reads `.subckt sst_leg IN PAD VDD VSS`, not `.subckt sst_leg IN PAD VDD VSS weight=32`. A simulator that holds strictly to declared subcircuit parameters will reject the instance parameter. Moving the default onto the `.subckt` line would need a change to the netlisting script after xschem has run.
