# flow: table load late behind the sequencer's limit compares

## 1 Failure

With the checker mended, the worst setup path at the slow corner ran from the watchdog count through its 33-bit compare with the WATCHDOG limit, the sequencer's priority logic and the table load into all 448 live table flip-flops. It missed by 0.13 ns after clock tree synthesis and by 0.41 ns after global routing.

## 2 Cause

Each of the three limit flags (window, step and watchdog) was formed in the cycle that used it, from the count, an increment and a 33-bit compare, about 4.6 ns at ss_100C_1v60 before the table load fanned out.

## 3 Fix

train_seq.sv registers the three flags, each the compare of the next count with the next limit, so the flags hold exactly the values that the combinational compares gave. The next count is restarted, stepped or held, and the next limit is the register or the APB write data, so all six pairings are compared at once and the CTRL pulses and limit writes only select among the results. lane_regs.sv hands the sequencer the limit write strobes and data for this. A first version compared the next count after forming it from the CTRL pulses, and that path from the APB inputs (3.2 ns into the cycle) missed by 1.77 ns after clock tree synthesis.

The counters themselves are unchanged, and the planted fault watchdog_from_reset still applies and still fails the logic bench (watchdog_restart). An Icarus run of the old and the new sequencer side by side over 600,000 cycles with random CTRL pulses, limit writes (0, 1, small, random and near 2^32), resets and counts preset near saturation found no difference. `make lint synth reset-test seg-check`, `pytest tests/test_rtl.py` and `signoff sim signoff/lane.toml logic` pass.

## 4 Second fix

The registered flags still left six 33-bit compares and their select in front of each flag, and the APB address decode in front of the CTRL pulses. train_seq.sv now holds each count one ahead (the word in progress included), so each expiry is one compare of two registers, the count and the limit register, and the limit write strobes are gone. lane_regs.sv decodes the write targets in the APB setup phase and registers them, since PADDR is held through the access phase, which takes the 12-bit decode off the path from a CTRL write to the table load.

The old pair (lane_regs and train_seq of commit 0d3bde6) and the new pair (commit 4055d7a) were run side by side in a Verilator bench for 2,000,000 cycles over four seeds, with protocol-compliant random APB traffic, small and near-saturation limits, limit writes on the expiry edge and random resets. Every output matched on every cycle: table loads, WORDS, STATUS bits 7:0, read data with the new STATUS bits masked, the CTRL pulses, the limits and the table writes. The new STATUS.failed followed its rule in all 492 aborts while busy. The bench counted 3,171 window expiries, 1,424 step time-outs, 4,589 watchdog time-outs and 4,968 commits dropped in TIMEOUT. A copy of the new sequencer with the watchdog compared by > instead of >= was reported within the first 470 cycles of each seed. The bench was a one-off and is not kept in the project. It did not cover PADDR changing between the setup and access phases, which APB does not allow.
