# flow: PRBS checker count too long for one CLK125 cycle

## 1 Failure

With the adders left to ABC, the PRBS_ERRORS count still missed setup by 2.1 ns at the slow corner after clock tree synthesis, both from rx_symbols and from the checker state.

## 2 Cause

In one CLK125 cycle the checker formed the expected word from its state through the PRBS7 network, compared 16 symbols, counted the wrong ones and added the count to the 32-bit saturating total. This is about 8.5 ns of logic at ss_100C_1v60, and rx_symbols arrives 3.2 ns into the cycle.

## 3 Fix

prbs7q_check.sv keeps the expected word in a register beside the state. The total is held as the errors already summed (counted) and the count of the last word (pending), and the errors output is their saturating sum, in which the carry out of the low five bits only selects between upper halves formed from the register. The count of a word and the 32-bit sum thus fall in separate cycles, while PRBS_ERRORS reads the same value on every cycle as before.

After global routing the lock path from rx_symbols still missed by 0.27 ns, through the full carry of the count into the unlock compare (8 or more wrong symbols). The checker now counts each half of the word and forms the unlock flag from the halves' top bits and the carry of their low three bits, which a Yosys SAT proof over all 16 compare results showed equal to the compare of the full count.

An Icarus run of the old and the new checker side by side over 400,000 cycles of PRBS words with random symbol errors, clears, resets and a count preset near saturation found no difference. `make lint synth reset-test seg-check` and `signoff sim signoff/lane.toml logic` pass with the new checker (logic_failures 0, checker_error_before 0, checker_error_after 1).
