# logic: the failure-path and sequencer cases against the logic as it was

## 1 Failing cases

The review of commit 0d3bde6 found that a calibration that cannot succeed ended with no flag (T2), that the table left live after a failure was the last one tried (T3), that PRBS_ERRORS read zero on a link that the checker never locked to (T1), and that an abort ignored while busy or a commit taken in TIMEOUT passed every logic case (T10). The cases no_calibration, leg_fault, checker_unlocked, abort_busy and commit_timeout were added for them, with the repairs of commit 4055d7a.

## 2 Runs

Each run below is `make logic` (the logic bench's eleven cases on the nominal model) in a copy of the tree of commit c0c519f, with one change. All were run after the repairs, so the bench is the one CI runs.

| Copy | Change | Cases failed | What the bench printed |
|---|---|---|---|
| old logic and firmware | rtl/ and fw/train/train.c of commit 0d3bde6; the register header and the result structure of the firmware stay as they are now, so that the bench builds | no_calibration, leg_fault, checker_unlocked, abort_busy | no_calibration and leg_fault: STATUS 002 has neither failed nor timeout set, LIVE is not the best window's table, no coefficients were confirmed on LIVE; checker_unlocked: the far end decided 9,393 of 65,536 symbols wrongly and PRBS_ERRORS read 0; abort_busy: an abort in WINDOW leaves no failed flag |
| abort ignored while busy | train_seq's stop taken as abort & ~busy | abort_busy | an abort in WINDOW leaves no failed flag |
| commit in TIMEOUT | train_seq loads the table on a commit in TIMEOUT | commit_timeout | a commit in TIMEOUT changed LIVE |

commit_timeout passes on the old logic, which already dropped commits in TIMEOUT; the case guards that behaviour against the slip of the third copy. The other six cases pass in every copy. The planted faults checker_locked_only and watchdog_from_reset in signoff/lane.toml are run by signoff itself and fail logic_failures.
