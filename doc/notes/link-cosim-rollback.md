# link: SEG launch model could not follow rejected time steps

The first lane bench launched SEG from an Icarus model behind an XSPICE d_cosim instance. ngspice rejects a quarter of its time steps in this circuit, and the Icarus model cannot be rolled back, so every CLK250 edge printed "time reversal in Icarus Shim VPI" as an error, and the launch could be timed from a step that was later thrown away.

The SEG words now come from two XSPICE d_state machines (the state-file reader takes at most 32 outputs a line), with the scramble window made by two toggle flip-flops. XSPICE event nodes are rolled back with the analog solution, and the log is free of errors.
