.. ------------------------------------------------------------------------------
.. design_review.rst         plan review findings and their cover
.. ------------------------------------------------------------------------------

======================
aster-lane plan review
======================

1 Review
========

The plan was reviewed by reading and hand calculation before any design work, and again later by a second reading of the plan against the specification. Neither review simulated anything. Each finding below was shown with a failing case, and the plan was changed for each. No limit of the specification was eased.

The table lists each finding with its failing case, its severity, the fix, and the test or run that covers it. The cover column says whether that test exists now or comes with a later part; a later part is also listed in signoff/pending.

2 Findings of the first review
==============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The stock flow times only tt_025C_1v80, so the slack rows would be typical figures without derate, and the SEG output window and the CLK125 to CLK250 crossing go unchecked.
     - high
     - The flow script sets the slow and fast corners (ss_100C_1v60, ff_n40C_1v95) with a 5 % derate and prints the worse.
     - Now: the flow bench of signoff/lane.toml, whose script times the routed block at each corner alone and prints the setup and hold slack of each beside the worse, which the rows judge.
   * - R2
     - V0 taken from the settled 0.85 V level makes the far end too mild (14 % top-eye shrink instead of 20 %), so untrained data already meets the level mismatch row.
     - high
     - V0 is the mean of x at the sampling instant over the top symbols, untrained, at typical, per channel.
     - Now: the untrained lane run at typical that fixed V0, and the far-end check of the top-eye shrink (section 4).
   * - R3
     - SEG stable 1.5 ns in 4 ns, captured on two clocks 1 ns apart, left 0.2 ns for setup, hold and drift.
     - high
     - Every mux2_latch captures A and B on one CK250A edge, 3.5 ns after CLK250; streams 2 and 3 take their delay from the select clock; SEG changes only 0.3 to 2.7 ns after CLK250.
     - Now: the mux2_window bench (edge at both ends of the window) and the link bench, which launches SEG from flip-flops on the simulated CLK250.
   * - R4
     - Leg gates from 4 fF to 130 fF behind equal chains give 95 to 190 ps of segment skew at slow, a level mismatch ratio of 0.90 and a model 24 % off.
     - high
     - One predriver chain for every segment, sized for the 32-unit leg, with dummy gate load on the binary legs.
     - Now: the segment_skew bench, leg delays by weight in the model's block runs, and the model_agreement row of the link bench at every corner.
   * - R5
     - Divider load on CK0 and CK180 only delays two phases by 10 to 23 ps, and the slots alternate.
     - medium
     - A dummy div2 loads CK90 and CK270, and pulse_gen is sized for eight ser4 and their route.
     - Now: tx_analog carries the dummy divider, and the slots bench with both dividers and the full pulse load holds the slot_spread row at every corner with mismatch.
   * - R6
     - div2 without reset may start in either state and shift CLK250 and the capture by 2 ns against the stimulus.
     - medium
     - RST_N on div2 and tx_analog; the bench starts from reset and launches SEG from the simulated CLK250.
     - Now: the div2_start bench from both initial states, and the link bench at every corner.
   * - R7
     - The reset table leaves two of three eyes closed through 8 dB, so a report binned by far-end decisions never converges.
     - medium
     - The level report is keyed to the sent symbols, aligned once by correlation with the PRBS.
     - Now: the model's level report, keyed to the sent symbols, and the logic case train_10db, which trains from the reset table at 10 dB.
   * - R8
     - The eye-width budget left about 0.31 UI at 8.3 dB once ISI, slot spread and TXP/TXN skew were counted.
     - medium
     - 0.55 UI of residual ISI budgeted, a slot-spread target of 0.04 UI, and a report that can be sampled 0.2 UI either side.
     - Now: the eye_width row at every corner on the link bench, and the jitter budget at slow (``make jitter``, budget/jitter.py).
   * - R9
     - With V0 frozen at its 8 dB value the untrained shrink spans 9 to 33 %, and nothing ran the sweep.
     - medium
     - V0 per swept channel and a make target over the sweep that records every point.
     - Now: ``make sweep``, whose recorded table doc/sweep.md gives every point with its V0.
   * - R10
     - Without a receive input the PRBS checker reads zero while the far end makes errors.
     - low
     - rx_symbols and rx_valid on lane_logic, driven by the model's far end.
     - Now: the logic case checker_error, in which one injected far-end error is counted exactly once.
   * - R11
     - Starting from the reset code, the skin-effect tail biases the first symbols, giving a level mismatch ratio of 0.926 over symbols 11 to 137.
     - high
     - The bench holds the mid code until the first PRBS symbol, runs at least 165 symbols and compares from the 24th.
     - Now: the link bench (mid code lead-in, first compared symbol printed), and the model measured over the same symbols for model_agreement.
   * - R12
     - A watchdog counted from train_start times out after the 1 ms from reset.
     - low
     - WORDS and WATCHDOG count from reset release.
     - Now: WORDS and the watchdog count from reset release. S2 later made each train_start restart the watchdog, so a training started at reset release times out 125,000 words after its train_start, a few words past 1 ms from reset; the training_time row still counts from reset release. Covered by the logic cases no_calibration and watchdog_restart.

3 Findings of the second review
===============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - Every term of the table polynomial is odd, so the main levels stay symmetric and a compression of the top alone cannot be corrected: the best level mismatch ratio at c = 0.2 is 0.929.
     - high
     - Even terms of the main symbol and a constant are added to the polynomial.
     - Now: the table builder's test against a one-sided compression with a known answer, and the firmware's fit of those terms, trained on the model at every corner.
   * - S2
     - Training started more than 125,000 words after reset times out at once, and a retry fails the same way.
     - medium
     - The watchdog restarts and the time-out flag clears at each train_start; WORDS still counts from reset.
     - Now: the logic case watchdog_restart, and the planted fault watchdog_from_reset that it catches.
   * - S3
     - No bench checks the SEG capture window between logic and analog: bench flip-flops with another delay can hide a capture outside it.
     - high
     - The lane bench drives every SEG bit to the complement of its new value from 0.3 to 2.7 ns after the simulated CLK250 edge.
     - Now: the link bench's SEG flip-flop model.

4 Findings of the first lane review
===================================

The first transistor lane was reviewed as built. Its leaf netlists and SPICE levels were read, the block benches were rerun at the locked corners and at ff 85 °C 1.71 V, the whole lane was rerun at both crossed corners, and its eyes were measured again by a separate script. The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - The IP has no decoupling and every bench feeds it from an ideal supply. With 1 nH and 0.1 Ω in each of VDD and VSS at fast, the rail swings from 1.42 to 2.32 V and the four pulse widths at the ser4 inputs spread 0.16 UI.
     - high
     - A damped decap leaf cell of kit MOS capacitance across the IP rail, now twelve slices of 40.8 pF, each split into a fast half behind 0.42 Ω and a damped half behind 41 Ω. The link and slots benches feed the IP through the package model and print the rail's lowest and highest voltage.
     - Now: the link and slots benches at every corner with the package model (section 6).
   * - L2
     - The pad diodes are 5 × 5 µm with 20 µm of perimeter, about 0.3 to 0.9 kV HBM, and the MIM takes most of the 200 fF budget.
     - high
     - Diodes in stripes of at least 150 µm of perimeter each, MIM cut back to hold 200 fF ± 10 %. The rail clamp of the pad ring takes a zap to the other rail.
     - Now: the pad_cap bench at every corner, and the ESD budget in the README. The diodes are arrays of 0.45 µm islands, which hold 200 fF ± 10 % at every corner.
   * - L3
     - TXP and TXN switch 16.2 ps apart at slow against the plan's 10 ps, because ser4 drives Q and QB with unequal edges.
     - medium
     - Even Q and QB inside ser4, then rebalance the predriver, before ser4 is drawn. Each slot's idle stack node is now preset from its own data, so Q and QB no longer depend on the bit sent a frame earlier, and the predriver's stage 2 pfet was trimmed on the drawn ser4.
     - Now: the segment_skew bench at every corner, on the schematic and on the extracted ser4.
   * - L4
     - Out of reset TXP comes up 1.5 ns before TXN, a +1.0 V differential pulse before the mid code arrives.
     - low
     - None required. The logic now holds the mid code on SEG while CTRL.enable is low, so the output is defined once div2 runs. An idle state held from reset inside the analog path is a candidate mode for later.
     - No test.

5 Findings of the review of the trained lane
============================================

The lane at commit 0d3bde6 was reviewed as built, with its logic, firmware, model and flow read and rerun in short probes. Its findings are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - With the reset table on the 10 dB channel the far end gets 9,804 of 65,536 symbols wrong, yet PRBS_ERRORS reads 0, because errors were counted only while the checker was locked and it never locks.
     - high
     - Every symbol of a word received while unlocked counts as an error. STATUS gains a lock bit and a sync-lost bit, both held until PRBS_ERRORS is written.
     - Now: the logic case checker_unlocked, which checks PRBS_ERRORS against the far end's wrong decisions counted by the bench, and the planted fault checker_locked_only that it catches. seg-check covers the flags.
   * - T2
     - A calibration that cannot succeed ended with the firmware's give-up and an abort, which left STATUS as if the lane had never been trained. The no-calibration case reached a flag only because it shortened WATCHDOG.
     - high
     - An abort while busy sets STATUS.failed, which the next train_start clears, and the firmware ends every failure with an abort or, in TIMEOUT, with the time-out flag. The no-calibration case runs at the default WATCHDOG.
     - Now: the logic cases no_calibration and leg_fault (the leg fault's far end on the model) check the flag, and abort_busy checks the abort itself.
   * - T3
     - With the leg fault the table left live after the give-up was the last one tried (window 39, 22 mV), not the best (window 4, 58.5 mV), and the coefficients reported could describe a table never committed.
     - medium
     - The firmware keeps the table and coefficients of the window with the largest worst eye, writes them back and commits them on any failure or time-out, and reports coefficients only once LIVE reads back their table.
     - Now: the logic cases no_calibration and leg_fault compare LIVE with the best window's table as the bench saw the reports, and the coefficients with LIVE.
   * - T4
     - model_error_pct compared the lane's eyes with the model's after a latency and phase search of the model's own, so a timing error of the model was searched away. With every leg delay of the model 150 ps late the agreement still read 3.8 %.
     - medium
     - The model's eyes are read at the lane's latency and sampling phase over the same symbols, and the link bench prints the model's own best phase and the difference beside model_error_pct.
     - Now: the model_agreement row of the link bench at every corner, and tests of a quarter-UI and a whole-UI offset (doc/notes/model-lane-phase.md). The late model reads 80.3 % at the lane's phase.
   * - T5
     - D1's 151 µm counted all four sides of 84 single-contact islands, about 16 mA a contact at 1.33 A, and the ESD diode models put 2.49 V across D1 at that current.
     - high
     - D1 and D2 are plain kit diodes drawn as contacted stripes with a tap on each side: 304 µm of D1 edge and 152 µm of D2 edge faced a contacted tap, 4.4 and 8.8 mA/µm at 1.33 A, with 448 and 224 diode contacts. D1 was cut to 152 µm and 224 contacts for T20. The datasheet gives the HBM budget and the rail clamp that the pad ring must provide.
     - Now: the drawn cell's DRC and LVS in signoff/pad.toml, and the pad_hbm bench at 1.33 A. The budget does not close at slow with the contact resistance counted (doc/notes/pad_esd-drawn.md).
   * - T6
     - The schematic scaled the ESD models' area to reach 200 fF, Magic and netgen know only the plain diodes, and the bond pad and its wiring were not counted.
     - high
     - pad_esd is drawn in Magic with its bond pad, on the plain diodes, and the lane simulates the extracted cell.
     - Now: the pad_cap row on the extracted cell in signoff/pad.toml at every corner, with DRC 0 and an LVS match, and the planted fault pad_d2_stripe_count.
   * - T7
     - The package resonance sat at 175 MHz with 5.6 Ω of rail impedance, and no bench drove it. A pattern of outer and inner symbols repeating near the resonance moved the rail by more than the 50 mV budget at fast.
     - medium
     - The damped half of each decap slice was tripled to 384 gates behind 20 Ω (976 pF in all), which lowers the peak to 2.6 to 2.7 Ω.
     - Now: the rail bench with the rows rail_droop and rail_peak (50 mV) at every corner, sweeping the repeat rate from 100 to 300 MHz (doc/notes/rail-resonance.md).
   * - T8
     - With the four phases stopped, every PB was low, and a slot's data pull-up fought another slot's preset: 273 to 538 µA a ser4.
     - medium
     - pulse_gen's first stages take a third phase input, so stopped phases give P low and PB high, and ser4 gains keepers on xq and xb gated from the other output. Both cells were redrawn.
     - Now: the clocks_stopped bench with the row ser4_stopped_current (10 µA) in signoff/serialiser.toml (doc/notes/ser4-stopped-clocks.md).
   * - T9
     - ngspice's compose folded a negative P/PB offset into the one before it, so pulse_width printed 6.48 ps for offsets of +8.05 and −1.67 ps.
     - low
     - Every vector of measured values is built by index. The notes and the crossed-corner table were corrected.
     - Now: tests/test_bench_vectors.py, with a known negative offset, and a check that no bench composes measured values.
   * - T10
     - An abort ignored while busy and a commit accepted in TIMEOUT both passed all seven logic cases. The 10 dB case ran at the 8 dB channel's V0 of 580 mV, a milder far end than that channel's own.
     - medium
     - Cases abort_busy and commit_timeout. The logic bench measures the 10 dB channel's V0 on the untrained model, as the far end's V0 was fixed, and runs train_10db and checker_unlocked at it.
     - Now: the eleven logic cases, each of the two sequencer slips caught by its case.
   * - T11
     - With 4 ps rms of random jitter the model's phase scan at slow opens 0.297 UI at 1e-12, under the 0.30 UI that the transient meets, while the datasheet printed only the additive budget.
     - medium
     - The jitter budget prints the scanned width beside the additive budget and explains the difference. Widening it is a design goal, not a row.
     - Now: ``make jitter`` writes both (doc/jitter_budget.md).
   * - T12
     - The README and the datasheet described an earlier commit, design_review.rst's L1 row had three cells in a five-column table, figures disagreed between documents, and the README had no block diagram or set-up commands.
     - medium
     - The documents take their figures from the CI run of the final commit, the L1 row is whole, and the README opens with the IP, its diagram, its results and its two set-up commands.
     - Now: tests/test_docs.py renders this page with docutils and fails on any warning.
   * - T13
     - The SST source impedance is not trimmed, and the datasheet gave no swing, common mode, edge time or return loss.
     - medium
     - None yet for the trim. The datasheet gives the output at the pads at each corner, with the source impedance as measured, and says plainly that it is not trimmed.
     - Now: the return_loss bench (differential impedance and SDD22 at 1 GHz at the mid code, swing, common mode and edges into 100 Ω).
   * - T14
     - The logic did not close in the stock flow: the rx path into the checker's count missed setup at slow, and detailed routing stalled at 33 to 55 violations on a met1 planned to 70 %.
     - high
     - rx_symbols and rx_valid registered at the checker input, each sequencer count held one ahead so that each expiry is one compare of two registers, APB write targets decoded in the setup phase, a project fastroute.tcl with met1 at 0.6 and met2 to met5 at 0.3, 40 % utilisation and a222oi_1 on the don't-use list.
     - Now: the flow bench of signoff/lane.toml with the rows route_violations, setup_slack and hold_slack.

6 Findings of the review of the lane at bfa3f45
===============================================

The lane at commit bfa3f45 was reviewed as built. Its layout scripts, firmware and checker were read, and the drawn cells were rerun at hot corners and in Magic's corner extraction styles. The findings are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T15
     - On the no-calibration far end with WATCHDOG at 11,063 to 11,066 words, the watchdog fires between the give-up's STATUS read and its joint commit and abort. TIMEOUT takes the abort and drops the commit, so LIVE keeps the last table tried with its coefficients unconfirmed.
     - medium
     - The give-up writes abort alone and then commit, which train_seq takes in IDLE.
     - Now: the logic case give_up_watchdog, WATCHDOG 11,058 to 11,070 at every word, which checks that the best table is live and confirmed and that STATUS carries a flag.
   * - T16
     - A PRBS_ERRORS write on the edge where the checker loses lock cleared sync_lost and dropped that word's errors, so STATUS read a clean lock and the burst was never counted.
     - low to medium
     - A clear keeps a loss on its own edge in sync_lost and counts the word compared on that edge.
     - Now: the logic case checker_clear_loss, a ten-symbol burst with the clear two words before to two words after the losing edge, through the model's rx_flip input.
   * - T17
     - Training again from the reset coefficients after a trained DONE, without a lane reset, skipped the start commit, so window 0 measured the old live table and credited it to the reset table.
     - low
     - Every training aborts, writes and commits its start table, the reset table too (198 word clocks on the model).
     - Now: the logic case retrain_no_reset.
   * - T18
     - layout/pad_esd.tcl painted glass, which Magic's SKY130 technology locks and ignores without a message, so the drawn pad had no passivation opening and DRC had no pad layer to check.
     - high
     - The layer is unlocked before the 60 × 70 µm opening is painted, with metal5 2.0 µm beyond it on every side.
     - Now: tests/test_pad_layout.py, which requires exactly one 76/20 shape of that size in the GDS, and DRC 0 with the opening in signoff/pad.toml.
   * - T19
     - The extracted mux2_latch read 55.0 mV at ff, 1.89 V, 85 °C and 55.9 mV at sf, 1.89 V, 85 °C on node am with data flipping 0.5 ns after capture, over the 50 mV of mux2_droop, while the signed-off fast corner sits at 0 °C.
     - high
     - The droop came from the CKC edge coupling into am through MNYAD and from A rising behind the closed master, restored too slowly by a keeper pull-down 1.0 µm long that is weakest hot. MNAMKW is now 0.3 µm long, about as strong as the am pull-up, in the schematic and the layout (doc/notes/mux2_latch-hot-hold.md).
     - Now: mux2_droop at fast_hot in signoff/mux2.toml, 41.2 mV against 51.7 mV before, and the crossed corners hot_ff, hot_sf and hot_fs at 1.89 V, 85 °C (41.2, 44.2 and 35.7 mV against 55.0, 55.9 and 35.7 mV before).
   * - T19b
     - Found while T19 was repaired: with the lane's clock load on each line (about 600 fF of pins and 1 mm of route, lumped at the far end) the extracted mux2_latch reads CKC to Y 387.4 ps at slow, and the cells whose select clock is CKC miss the bench's read windows (select to B 442 ps).
     - high
     - None yet. It needs the clock distribution to the latch muxes or the select path, not the keeper. The lane's link at slow carries data with 0 errors on its own clock estimates.
     - Open: mux2_window with ``--at lane_clock=1`` shows it; pending mux2-clk-to-y.
   * - T20
     - signoff extracts the pad's wiring once at nominal, while the wiring is two thirds of pad_cap. With Magic's high and low extraction styles the drawn cell read 231.2 fF at slow and 179.0 fF at fast, outside 180 to 220 fF.
     - medium to high
     - make layout extracts pad_esd in the nominal, high and low styles and writes the wiring ratios by net pair, which the pad_cap bench applies at each corner. The cell was redrawn to fit (D1 cut to eight stripes, 0.46 µm straps, metal4 only as a bar across the diode blocks), after three recorded attempts (doc/notes/pad_esd-opening-and-straps.md).
     - Now: pad_cap at every corner with corner wiring in signoff/pad.toml. The lane's own benches still simulate the pad with nominal wiring (pending lane-pad-corner-wiring).
   * - T21
     - Each diode stripe left on a met1 finger 0.23 µm wide, 83 mA a finger in D1 and 166 mA in D2 at 1.33 A, about 1e8 and 2e8 A/cm².
     - medium
     - Every diode and tap stripe is strapped in met1 and met2, 0.46 µm each, with a via1 row along it. The HBM budget gains a metal row against a short-pulse limit of 6e7 A/cm².
     - Now: layout/strap_current.py and its test in tests/test_pad_layout.py, which read 5.0e7 A/cm² in every strap from the GDS, and the pad_cap row rerun.

7 Findings of the review of the lane at ff0ab81
===============================================

The lane at commit ff0ab81 was reviewed as built, with ``.ci/run`` rerun on a clean clone. Its clock loads, drawn pad and the pad's corner wiring were read against the pins as drawn, and mux2_window was rerun under the lane's clock load. The findings are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T22
     - div2 and its CK250B dummies were sized for 3 fF clock pins, while the drawn mux2_latch pins read 13.1 fF (CKC), 14.0 fF (CKCB) and 9.1 fF (CKS). The lane put about 565, 595, 146 and 147 fF at the far ends of the four 1 mm lines, 420 fF apart between A and B, and no run gave the timing margin between the latch muxes and ser4.
     - high
     - A local ck250buf pair in each segment, one inverting stage fed from the crossed line with a weak cross-coupled pair, drives only that segment's pins, and ck250load adds four capture pins' worth of gate to the select nets, so every line carries eight equal taps and every local net the same load. div2 lost its last line driver, two clock-input inverters and its CK250B dummies, and its CLK250 chain was lengthened to L 0.47 µm (doc/clock_tree.md). Every bench that holds a line loads it through segment_clocks and the drawn mux2_latch.
     - Now: ck250_tree at every corner (CK180 to the farthest pin 545, 681 and 441 ps, edges 64 to 81 ps, spare of Y to the ser4 windows at least 288 ps against 150 ps) and div2_start at the farthest pin (capture 3.55, 3.38 and 3.66 ns, CK250B 1005 ps after CK250A), signoff sim on d968fdc; the row retime_margin (574, 356 and 683 ps on the tree of 031ed92).
   * - T23
     - mux2_droop was judged with each clock line lumped as 120 fF behind 200 Ω. At the lane's load the run read 63.1 mV at slow against 50 mV.
     - high
     - mux2_window drives its four cells through the 1 mm lines, eight taps of segment_clocks and the segment's own local clocks, with the other seven segments' pins taken from the pin count and the run's measured pins. The old 120 fF lumps and the lane_clock mode are gone. The read windows sit where ser4 reads in the lane: P0 opens 780 to 861 ps after CK250A at div2's pin (ck250_tree), and each window runs from 150 ps before the earliest P0 to 150 ps after that P1.
     - Now: mux2_droop in signoff/mux2.toml at four corners, 34.7, 45.3, 38.9 and 44.6 mV at typical, slow, fast and fast_hot with Y in the read windows at every corner (``signoff run signoff/mux2.toml`` on the tree of ff2fe31, SIGNOFF PASS, the fault mux2_keeper_clock_swap caught at 61.1 mV).
   * - T24
     - mux2_window judged droop in cycles whose capture had failed (data 200 ps before CKC against a setup need of 269.5 ps at slow), and its 100 ps setup steps could not resolve the keeper change.
     - medium
     - Droop is judged only in cycles whose capture passed at least 50 ps beyond the measured setup or hold need, and the worst droop prints its node, cycle and offset. The setup walk steps 15 ps from 300 ps down to 30 ps and the hold walk down to 240 ps before the edge, both polarities each. scripts/crossed.py prints the setup and hold needs. MNAMKW at 1.0 and 0.3 µm was compared at slow, fast_hot, hot_sf and hot_fs under the tree's first cut, and 0.3 µm was kept (doc/notes/mux2_latch-lane-clock-tree.md).
     - Now: the same run, setup need 172.4, 227.5, 126.3 and 117.9 ps, worst droop on xdelayed.yb or xdelayed.bl in a judged cycle at every corner.
   * - T25
     - The via3 field under each ESD riser holds at most 2 × 3 cuts, about 6.9e7 A/cm² at 2 kV HBM, and the 6e7 A/cm² short-pulse limit was not derived from the kit.
     - high
     - The risers carry 27 via1, 14 via2 and 14 via3 cuts over their full height and the straps are 0.71 µm. layout/strap_current.py counts every cut layer from the GDS and holds each metal and via group to a limit from adiabatic heating with the kit's sheet resistance and temperature coefficient over 150 ns (3.43e7 A/cm² for metal1 and metal2), each via held to the lower limit of its two metals.
     - Now: tests/test_pad_layout.py, which fails on the GDS of 09203f4 (via3 at 1.92 of the limit) and passes on 4ed86d6 (worst 0.95, the metal1 and metal2 straps).
   * - T26
     - pad_cap passed at fast only because Magic's low style read PAD-VDD 8 % above nominal (51.10 against 47.16 fF), and slow sat 0.32 fF under 220 fF.
     - medium to high
     - Each net pair's nominal wiring is scaled by the corner style over the midpoint of the high and low styles, so a low corner cannot raise a pair, and the cell was re-centred with a PAD to VDD comb. The 5 fF margin was not reached after six recorded attempts, because the bond pad, both junctions and the wiring move together by about 39 fF between the corners (pending pad-cap-margin).
     - Now: pad_cap 200.00, 219.67 and 180.38 fF in ``signoff run signoff/pad.toml`` on 4ed86d6, SIGNOFF PASS, the fault pad_d2_stripe_count caught at 247.6 to 297.6 fF. Open: the margin, pending pad-cap-margin.
   * - T27
     - The lane's link, rail, slots and return_loss benches simulated pad_esd with its nominal wiring at every corner, while the wiring is about two thirds of the pad's capacitance.
     - high
     - The same method in link, model, rail, slots, return_loss, segment_skew and retime_window, each of which fails without the wiring table.
     - Now: the lane's rows at every corner in the CI run named in section 9, and the link at slow with and without corner wiring on 4ed86d6 (192.0 against 191.8 mV, 0 errors).
   * - T28
     - On 33edbd6 tx_analog's routes ck0 to ck270 were its pins to SPICE, so each clkbuf drove its own input and the lane never started from kit clock buffers.
     - high
     - Routes renamed ck0_route to ck270_route.
     - Now: rows clock_start_clk250 and clock_start_pulses; tests/test_net_names.py.

8 Findings of the clock tree plan review
========================================

The plan of the 250 MHz latch clock tree (doc/clock_tree.md, first cut at commit 09203f4) was reviewed before design work. The review worked the farthest pin at slow, A/B and true/complement matching, CK250B after CK250A, the start-up from reset and the energy through scratch decks of the plan's own circuit with the extracted mux2_latch, ser4 and pulse_gen. The plan was fixed for each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - A two-inverter local buffer adds 130 to 190 ps to every CK250A and CK250B edge against P0. At slow the mux outputs of streams 2 and 3 then change 143 ps before the end of their ser4 window, against the 150 ps that the timing plan requires, and no bench of the plan checked the ser4 windows.
     - high
     - One inverting local stage fed from the crossed line instead of two, div2's last driver stage and two clock-input inverters removed, and a check of Y against P0 for both stream pairs added to the tree's own bench.
     - Now: ck250_tree, spare 450 / 445, 296 / 288 and 374 / 365 ps (streams 0 and 1 / 2 and 3) at typical, slow and fast, and the row retime_margin.
   * - C2
     - The plan put the capture edge near 3.71 ns after CLK250 at fast. Measured at the farthest local pin it was 3.774 ns, 26 ps inside the 3.8 ns limit, and div2_start read at div2's own pin would have hidden about 130 ps.
     - medium
     - div2_start and ck250_tree read the capture edge at the farthest local pin, and the CLK250 and CLK125 chains were lengthened from L 0.40 to 0.47 µm.
     - Now: div2_start, 3.55, 3.38 and 3.66 ns at the farthest pin (signoff sim on d968fdc).
   * - C3
     - The plan gave true against complement for one edge only. At the farthest pins CK250AB trailed CK250A by 17.0 ps at A's rise and led it by 26.3 ps at A's fall at slow, so the master's n pass gate stayed open 17 ps past capture.
     - low
     - Both edges are reported. div2's true and complement taps were resized, ck250buf's P/N set to 3, and the cross-coupled pair kept at a quarter of the driver.
     - Now: ck250_tree, AB against A +6.3 / −2.0, +11.3 / −4.4 and +6.1 / −2.1 ps at A's rise / fall at typical, slow and fast.

9 Runs
======

The runs below cover the findings marked "Now" above. Runs before commit 748a832 were made on the schematic netlists, and later ones on the extracted pulse_gen and ser4.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Run
     - Result
   * - R2
     - ``make untrained`` (reset table, typical) and ``tests/test_far_end_shrink.py`` on its samples
     - V0 = 579.9 mV, fixed in the far end; untrained top-eye shrink 20.3 %, middle 7.6 %, bottom 1.2 %; with V0 at the settled 0.85 V the top shrink falls below 19 %
   * - R3, S3
     - ``signoff sim signoff/lane.toml mux2_window`` at each corner, and the link bench with SEG scrambled from 0.3 to 2.7 ns after CLK250
     - capture correct with the data edge 0.5 ns either side of CKC at typical, slow and fast; zero symbol errors on the lane at each corner. A bench fault that moved the scramble window 1 ns late inverted every captured bit, so the check does catch a capture outside the window
   * - R4
     - ``signoff sim signoff/lane.toml segment_skew`` at each corner
     - 0.28, 0.51 and 0.89 ps across the eight weights at typical, slow and fast
   * - R6
     - ``signoff sim signoff/lane.toml div2_start`` at each corner
     - the same output phase from both initial states at typical, slow and fast
   * - R11
     - link bench at each corner
     - mid code held for two 250 MHz cycles before the first PRBS symbol, symbols compared from the 24th
   * - R4, R11
     - link bench at each corner, CI run of commit 0dafecc, extracted pulse_gen and ser4
     - model eye heights within 4.2, 3.8 and 3.6 % of the transistors at typical, slow and fast, over the same 134 symbols
   * - R7, R10, R12, S1, S2
     - ``signoff sim signoff/lane.toml logic``, commit 45975f7
     - seven cases pass: training from reset at 8 and 10 dB in 1194 word clocks, a frozen report ending in a time-out with the last table live, one injected error counted once, training after 125,000 words; the planted fault watchdog_from_reset fails watchdog_restart
   * - L1
     - link and slots benches at each corner with the package model and twelve decap slices (487 pF), CI run of commit 0dafecc
     - link: IP rail 1.769 to 1.811 V at typical, 1.684 to 1.717 V at slow, 1.857 to 1.902 V at fast, every lane row met. slots, every segment toggling, worst of 10 samples: 1.743, 1.662 and 1.825 V at its lowest, over 50 mV under the supply at typical and fast (pending ``rail-slots``)
   * - L2
     - ``signoff sim signoff/lane.toml pad_cap --corner C``, commit e7e8c91
     - 199.9, 219.6 and 180.6 fF at typical, slow and fast with both diodes as arrays of 0.45 µm islands, inside 200 fF ± 10 % at every corner
   * - L3
     - ``signoff sim signoff/lane.toml segment_skew --corner C`` on the circuit of commit 688ce11, extracted pulse_gen and ser4
     - TXP against TXN 2.9, 7.9 and 5.7 ps at typical, slow and fast, against 6.8, 16.2 and 9.1 ps before the repair

   * - T1
     - logic bench, CI run of commit ff41ee2
     - checker_unlocked: of 65,536 symbols sent on the reset table through 10 dB the far end decided 9,393 wrongly, and PRBS_ERRORS read 65,552 with STATUS.locked 0. The planted fault checker_locked_only (errors counted only while locked) fails logic_failures in the same run
   * - T2, T3
     - logic bench, CI run of commit ff41ee2
     - no_calibration: the firmware's give-up after 40 windows, STATUS 0x302 (failed, locked, window_done), the best window's table (window 0, 46.3 mV) live and its coefficients confirmed on LIVE. leg_fault: STATUS 0x702, best window 2 at 105.7 mV live against 35.3 mV for the last window tried. Both cases, and abort_busy, fail against the logic and firmware of commit 0d3bde6 run under the new bench
   * - T4
     - link bench at each corner, CI run of commit ff41ee2
     - model_error_pct at the lane's latency and phase 1.37, 4.27 and 2.66 % at typical, slow and fast, with the model's own best phase 0.016, 0 and 0.031 UI away. With every leg delay of the model 150 ps late the same bench read 80.3 % at typical (doc/notes/model-lane-phase.md)
   * - T5, T6
     - ``signoff run signoff/pad.toml``, CI run of commit ff41ee2
     - DRC 0 and an LVS match on the drawn pad_esd; pad_cap 200.5, 210.9 and 190.2 fF at typical, slow and fast on the extracted cell (the diodes' schematic alone reads 69.9, 80.3 and 59.5 fF); the planted fault pad_d2_stripe_count fails pad_cap
   * - T7
     - rail bench at each corner, CI run of commit ff41ee2
     - rail_droop 37.1, 32.5 and 45.0 mV and rail_peak 22.8, 19.8 and 26.1 mV at typical, slow and fast, against 61.0, 49.5 and 75.8 mV and 46.2, 38.1 and 59.4 mV before the larger damped decap (doc/notes/rail-resonance.md)
   * - T8
     - clocks_stopped in ``signoff run signoff/serialiser.toml``, CI run of commit ff41ee2
     - worst ser4 static current with the phases held low or high 0.0068, 0.015 and 0.029 µA at typical, slow and fast, against 273 to 538 µA before the repair (doc/notes/ser4-stopped-clocks.md)
   * - T9
     - tests/test_bench_vectors.py in the tests of the same CI run
     - the known negative offset of tests/cases/negative_offset.sp is read back with its sign, and no bench composes measured values
   * - T10
     - logic bench, CI run of commit ff41ee2
     - eleven cases pass, the 10 dB channel at its own V0 of 505.2 mV; abort_busy fails on a train_seq that ignores an abort while busy, and commit_timeout on one that takes a commit in TIMEOUT (doc/notes/logic-failure-cases.md)
   * - T13
     - ``make blocks`` (signoff sim of every block bench at each corner) on commit ff41ee2
     - the datasheet's table of the output at the pad, from the return_loss bench
   * - T14
     - flow bench, CI run of commit ff41ee2
     - the datasheet's flow table: route_violations, setup_slack and hold_slack met, with the figures of the routed block
   * - T22, C1, C2, C3
     - ``signoff sim signoff/lane.toml ck250_tree,div2_start --corner C`` on d968fdc, and ck250_tree again on the tree of 031ed92
     - CK180 to the farthest CKC pin 545, 681 and 441 ps; 20-80 % rise 69.5, 80.5 and 62.0 ps; spare of Y to the ser4 windows 450 / 445, 296 / 288 and 374 / 365 ps; capture 3.55, 3.38 and 3.66 ns after CLK250 at the farthest pin; AB against A +6.3 / −2.0, +11.3 / −4.4 and +6.1 / −2.1 ps (typical, slow, fast)
   * - T22
     - ``signoff sim signoff/lane.toml retime_window --corner C -j 1`` on the tree of 031ed92
     - error-free shifts −781 to +574, −872 to +356 and −683 to +713 ps; retime_margin 574, 356 and 683 ps against 200 ps
   * - T23, T24
     - ``signoff run signoff/mux2.toml`` on the tree of ff2fe31, and scripts/crossed.py run J on 7f53c32
     - SIGNOFF PASS; mux2_droop 34.7, 45.3, 38.9 and 44.6 mV at typical, slow, fast and fast_hot with Y in the read windows at every corner, fault caught at 61.1 mV; crossed corners hot_sf, hot_fs, hot_ff and cold_slow hold every read window at 39.7 to 44.7 mV. The same deck under signoff/lane.toml (make blocks on 43bf8d6) judges one more hold cycle at slow and reads 53.3 mV (pending mux2-droop-hold-edge)
   * - T25
     - ``python3 layout/strap_current.py`` and tests/test_pad_layout.py on the GDS of 09203f4 and 4ed86d6
     - via3 6.93e7 A/cm² (1.92 of the limit) before, every layer at most 0.95 of its limit after
   * - T26
     - ``signoff run signoff/pad.toml`` on 4ed86d6
     - SIGNOFF PASS, pad_cap 200.00, 219.67 and 180.38 fF, fault caught at 247.6 to 297.6 fF; 5 fF margin not reached (pending pad-cap-margin)
   * - T27, T22
     - ``.ci/run`` on a clean clone of e005d1f, alone on eight cores
     - lane, serialiser, pad and mux2 SIGNOFF PASS with corner wiring in every lane bench and the clock tree in every segment: 0 errors in 134 symbols at each corner, eye height 229.0, 190.1 and 257.5 mV, width 0.531, 0.531 and 0.547 UI, energy 12.35, 10.30 and 14.89 pJ per bit, rail_droop 41.4, 36.4 and 49.9 mV, retime_margin 574, 356 and 683 ps
