# flow: hold at slow thin after detailed routing

## 1 Failure

The first flow run that closed (`signoff sim signoff/lane.toml flow --corner typical` on commit c67d4a0, 4 threads) ended with 0 routing violations and setup slack of +0.161 and +0.747 ns at slow and fast, but hold slack of only +0.014 ns at slow, on paddr[1] to regs.window_held. It also left 4 pins over the SDC's 0.75 ns transition limit at slow and 5 buffers driving 17 loads against the limit of 16 at both corners.

## 2 Cause

The flow repaired hold to HOLD_SLACK_MARGIN = 0.05 ns before routing. The APB inputs arrive 0.4 ns after the clk125 edge at the port (their minimum input delay) against about 2.0 ns of clock tree, and the routed parasitics took about 0.04 ns off those paths. Sign-off extraction reads more RC at slow than the flow's own, so that margin could vanish.

## 3 Fix

flow/config.mk repairs hold to 0.1 ns. A run of `python3 flow/run.py` on 4 threads (commit 29978b0 with the margin changed, the file as now committed) read:

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | +0.200 ns (psel to tables.live[10]) | +0.627 ns (rst_n to serialiser.seg_from_mid[18]) |
| Hold slack | +0.118 ns (paddr[3] to regs.ctrl_held) | +0.194 ns (ahead_word[12] to current_word[12]) |
| Transition / capacitance / fanout violations | 0 / 0 / 3 | 0 / 0 / 3 |

Routing ended at 0 violations after 17 passes in 4 calls, on 14,459 cells (154,323 µm² in a 315,998 µm² core, 48.8 %). The run took 46.7 min of wall time and 117.4 CPU minutes on a machine loaded by other simulations. The three fanout violations remain, each a buffer driving 17 loads where the antenna repair added a diode after the last repair of the design rules. No row judges them, and they stand in signoff/pending.
