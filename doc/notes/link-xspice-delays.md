# link: scramble window one nanosecond late

In the first run with XSPICE state machines, TXP carried the complement of the lead-in code. The SEG bits were scrambled from 1.3 to 3.7 ns after CLK250 instead of 0.3 to 2.7 ns, so CK250A, 3.6 ns after CLK250, captured the complement of every bit.

The cause was the toggle flip-flops that open and close the window. d_tff adds its rise_delay and fall_delay, 1 ns by default, after its clk_delay. Both are now set to 1 ps. The run showed that the capture-window check works: a capture inside the scrambled interval inverts the data instead of passing.
