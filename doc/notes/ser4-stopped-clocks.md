# ser4 and pulse_gen with the phases stopped

## 1 Design

Each pulse_gen first stage has a third input, taken from a phase inverted by a small inverter inside the path. The P half of path k is a NAND of CK_k, CK_k-1 and NOT CK_k+1, and the PB half a NOR of CK_k+1, CK_k+2 and NOT CK_k-1. While the phases run, NOT CK_k+1 equals CK_k-1 and NOT CK_k-1 equals CK_k+1 a gate delay later, so the third input only confirms what the two clock inputs already say. It changes about a UI before the edge that it gates and just after the edge that ends the pulse, and the two clock inputs still time every P and PB edge. Its device sits at the rail end of the series stack, where its inner node is settled before each edge.

When the four phases stop all low, every PB is held high by its third input, and when they stop all high, every P is held low by its. Of the sixteen static states of four phases, at most one slot now conducts in any of them, against up to four before. The states with no slot selected (all low, all high and the two states in which opposite phases are equal) leave xq and xb of every ser4 undriven, so ser4 holds them with keepers. Each keeper is a pair of minimum switches gated from the other output (xb for xq, xq for xb), each in series with a long device to its rail. xq and xb move together in opposite directions, so a keeper lets go as soon as its slot starts to switch, and the edges of Q and QB are almost unchanged.

The added and resized devices are listed below. Every length not given is 0.15 um, and each pulse_gen device is drawn once in each of the four paths.

| Cell | Device | W (um) | Gate | Between | Reason for the size |
|---|---|---|---|---|---|
| pulse_gen | MNC | 3.6, 2 fingers | NOT CK_k+1 | MNB and VSS | third NAND input, wide so that the NAND fall keeps its pace |
| pulse_gen | MPC | 0.42 | NOT CK_k+1 | PN and VDD | holds PN high when the phases stop |
| pulse_gen | MPE, MNE | 0.84, 0.42 | CK_k+1 | inverter | settles a UI before use |
| pulse_gen | MQC | 13, 2 fingers | NOT CK_k-1 | VDD and MQA | third NOR input, wide so that the NOR rise keeps its pace |
| pulse_gen | MRC | 0.42 | NOT CK_k-1 | QN and VSS | holds QN low when the phases stop |
| pulse_gen | MPQE, MNQE | 0.84, 0.42 | CK_k-1 | inverter | settles a UI before use |
| ser4 | MNKQ, MPKQ | 0.42 | xb | xq and the long device | keeper switch |
| ser4 | MNKB, MPKB | 0.42 | xq | xb and the long device | keeper switch |
| ser4 | MNLQ, MNLB | 0.42, L 1.0 | VDD | switch and VSS | sets the keeper current |
| ser4 | MPLQ, MPLB | 0.42, L 1.0 | VSS | switch and VDD | sets the keeper current |
| ser4 | MNDQ0..3, MNDB0..3 | 1.2 (was 1.4) | D, db | sn and VSS | holds the NMOS stack back to the keeper-slowed PMOS stack |

The cells as drawn are compared below.

| Cell | Devices | Size (um) | Area (um²) |
|---|---|---|---|
| pulse_gen before | 80 | 85.2 × 19.6 | 1670.3 |
| pulse_gen after | 112 | 112.4 × 19.6 | 2203.6 |
| ser4 before | 60 | 30.0 × 30.0 | 899.25 |
| ser4 after | 68 | 30.0 × 30.0 | 899.25 |

In pulse_gen each half gains the inverter and its output column on the left and the third device between them and the clocked pair, so the half pitch grows from 10.4 to 13.8 um. Each clock track now carries two inverter inputs besides its four gates, alike on all four clocks. In ser4 the keepers are drawn upright in the free space of the inverter rows, left of the gate lines of the Q and QB inverters. The switches of a keeper share one poly, the long NMOS lies to their right and the long PMOS to their left, so that no two gate heads of different nets face each other across the gap between the rows. Each switch gate is fed in m3 from the other output's spine. The xb keeper's feed from the xq spine is 8 um shorter than the xq keeper's from the xb spine, so it runs on past the spine by that length and both outputs carry the same m3.

## 2 Failure

With the four phases held low, every PB was low and every slot's PMOS pass gate conducted. A slot holding 0 pulled its stack node up through its 7 um MPDQ, and a slot holding 1 pulled its own down through its 0.42 um preset MNX, so the two fought through xq. With the phases held high, every P was high and the NMOS side fought the same way, MNDQ of a slot holding 1 against the MPX preset of a slot holding 0.

The clocks_stopped bench drives the four clkbufs, their route and the div2 input budget, the extracted pulse_gen and its route to eight extracted ser4, each ser4 with its own supply and its own held data. ser4 0 to 3 hold a lone 1 in each slot position, ser4 4 and 5 a lone 0 in slots 1 and 3, and ser4 6 and 7 uniform data. The phases run for four periods, are held low for 10 ms and then high for 10 ms, and each supply current is averaged over the last millisecond of each hold. The figures before the fix come from `signoff sim signoff/serialiser.toml clocks_stopped --corner C` with the bench of commit 25a9637 on the cells of fb628ff, and are listed below (uA). The six ser4 with mixed data read alike within 0.01 uA.

| Corner | ser4 with mixed data, low | ser4 with mixed data, high | ser4 6, 7 | pulse_gen, low and high |
|---|---|---|---|---|
| typical | 374.76 | 285.06 | 0.004 to 0.006 | 0.026, 0.011 |
| slow | 272.78 | 208.74 | 0.007 to 0.011 | 0.051, 0.026 |
| fast | 537.82 | 392.86 | 0.019 to 0.036 | 0.126, 0.046 |

The six ser4 with mixed data drew 1.6 to 3.2 mA together from the IP's rail while the phases were stopped.

## 3 Attempts

The first attempt changed pulse_gen alone. No slot fought any more, but xq and xb of every ser4 were then undriven and leaked to a resting level. For uniform data the node that the slots had driven low rose to 0.76 to 0.88 V within about 10 ms at fast and slow, and the Q or QB inverter then conducted. The figures below come from the same bench on schematics (`signoff sim` with `--schematic`, on a configuration that was not committed and paired the pulse_gen schematic of section 1 with the ser4 schematic of fb628ff), in uA. The mixed-data ser4 settled near VDD and stayed low.

| Corner | ser4 6, 7 | ser4 0 to 5 |
|---|---|---|
| typical | 74.9 | 0.08 |
| slow | 26.6 | 0.03 |
| fast | 138.3 | 0.72 |

The keepers were then sized with the ser4_slots bench on the schematic (`signoff sim` with `--schematic` at each corner), on working copies of the ser4 schematic that were not committed. The variants that were rejected are listed below, with the worst Q/QB skew at typical, slow and fast against 1.58, 2.86 and 4.31 ps for the ser4 of fb628ff.

| Variant | q_qb_skew_ps | Q rise at typical | Reason it was dropped |
|---|---|---|---|
| keeper inverter from Q, 0.42/1.0 | 14.5, 9.4, 16.1 | 46.8 ps | 7 fF more on Q, and the NMOS keeper holds back every rise of xq and xb |
| minimum switch from Q, long device 0.42/2.0 at the rail | 9.0, 3.8, 11.4 | 39.8 ps | the long device's channel joins xq through the switch on every rise |
| as above, long device at xq and MNDQ 1.2 (drawn and extracted) | 3.8, 8.5, 10.4 extracted | 56.9 ps extracted | Q edges 12 ps slower than before and 1.1 ps of slot spread |
| series chains that park xq on P0..P3 and xb on PB0..PB3 | 5.4, 3.8, 7.8 | 38.7 ps | 1.5 ps of slot spread from the chain nodes that each slot adds to xq, and a chain would fight a slot left half selected |
| minimum cross-gated switches without long devices | 6.7, 1.7, 9.7 | 37.2 ps | a larger skew shift at fast than with the long devices |

With the switches gated from the other output and 1.0 um long devices, the edges stayed within 2 ps of the ser4 of fb628ff and the skew moved by about 3 ps alike at every corner, which MNDQ and MNDB at 1.2 um take back at typical.

## 4 Results

The figures after the fix come from commit a7dcd03 with the extracted cells, `signoff sim signoff/serialiser.toml clocks_stopped --corner typical,slow,fast` (uA). The sign-off run of the same commit gave the same figures.

| Corner | ser4 0 to 5, low and high | ser4 6, 7 | ser4_static_ua | pulse_gen_static_ua |
|---|---|---|---|---|
| typical | 0.005 to 0.007 | 0.004 to 0.005 | 0.0068 | 0.019 |
| slow | 0.010 to 0.015 | 0.007 to 0.011 | 0.0146 | 0.041 |
| fast | 0.023 to 0.029 | 0.019 to 0.023 | 0.0289 | 0.084 |

The row ser4_stopped_current of signoff/serialiser.toml holds ser4_static_ua to 10 uA at every corner. It is the project's own row, and the locked limits are unchanged.

The serialiser's rows and the cells' own figures are compared below, before from commit fb628ff and after from `signoff run signoff/serialiser.toml` on commit a7dcd03, which ended SIGNOFF PASS with both planted faults still failing LVS of pulse_gen. The pulse_width figures before come from `signoff sim signoff/serialiser.toml pulse_width --corner C` on fb628ff, and the ser4_slots figures before from the same command for ser4_slots.

| Figure | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| pulse_spread_ps | 0.058 | 0.069 | 0.073 | 0.084 | 0.046 | 0.055 |
| p0_width_ps | 493.44 | 483.20 | 489.92 | 474.56 | 491.45 | 484.31 |
| pb_skew_ps | 8.12 | 9.56 | 9.88 | 10.52 | 4.53 | 4.78 |
| slot_spread_ps (ser4_slots) | 0.026 | 0.083 | 0.085 | 0.206 | 0.018 | 0.050 |
| q_qb_skew_ps | 0.82 | 2.99 | 6.22 | 8.48 | 5.75 | 9.53 |
| q_rise_ps | 45.3 | 50.4 | 58.9 | 65.8 | 36.8 | 40.7 |

Every pulse is 7 to 15 ps narrower, because the third series device delays the rise of P and the fall of PB while the end of the pulse stays where it was. The slot at Q starts with the next P rise, which moves alike in every path, so the slot widths keep their spread. The keepers slow Q's edges by 4 to 7 ps and widen the Q/QB skew at slow and fast, where Q rises late at slow and early at fast.

The lane's figures that hold pulse_gen and ser4 are compared below. The link figures before are those of the CI run of fe030b3, which the project's summary gives, and the slot spread before comes from the same run. The segment_skew figures before come from `signoff sim signoff/lane.toml segment_skew --corner C` on fb628ff. The figures after come from `signoff sim signoff/lane.toml link --corner C` and `signoff sim signoff/lane.toml segment_skew --corner C` on commit 25a9637, whose circuit the later commits keep, and from `signoff sim signoff/lane.toml slots --corner C` on commit 8faf1fc. The link bench compared 134 symbols at each corner.

| Figure | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| symbol errors | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height (mV) | 230.2 | 229.9 | 194.5 | 192.0 | 258.0 | 258.1 |
| eye width (UI) | 0.547 | 0.547 | 0.531 | 0.547 | 0.547 | 0.531 |
| level mismatch ratio | 0.998 | 0.997 | 0.976 | 0.972 | 0.994 | 0.985 |
| energy (pJ/bit) | 11.20 | 11.30 | 9.28 | 9.36 | 13.56 | 13.67 |
| model_error_pct | not run | 1.10 | not run | 3.80 | not run | 2.37 |
| slot spread, worst of 10 (UI) | 0.028 | 0.031 | 0.036 | 0.049 | 0.020 | 0.021 |
| txp_txn_skew_ps | 2.88 | 5.49 | 7.87 | 11.46 | 5.73 | 10.08 |
| ser4_q_qb_skew_ps | 0.96 | 3.39 | 6.63 | 9.49 | 5.78 | 9.85 |
| seg_skew_ps | 0.19 | 0.20 | 0.54 | 0.55 | 0.71 | 0.71 |

Every row of the lane is still met. The added devices cost about 0.1 pJ/bit.

## 5 Open items

The TXP/TXN skew at the leg outputs now reads 11.5 ps at slow and 10.1 ps at fast, against the 10 ps of the skew budget, which no row holds. It follows the Q/QB skew of ser4, which the keepers widened at slow and fast in opposite directions, so a single resize of MNDQ or MPDQ cannot take it back at both corners. The output stage of ser4 or the predriver's rise and fall would need to be balanced again at slow and fast.

The slot spread with mismatch reads 0.049 UI at slow, against 0.036 UI before and the 0.04 UI design target of the skew budget, while the row's 0.08 UI is still met. Its cause was not isolated. The pulses are now 15 ps narrower at slow, which leaves each slot boundary to the rise of the next P alone, and the P/PB skew grew by 0.6 ps there. Widening the pulses back to their former width, by slowing the NAND's pull-up and the NOR's pull-down, would test the first of these.

The phases in the lane's benches start low, which selects no slot, so xq and xb of every ser4 begin as a latch that only its keepers hold. In the slots bench at fast, sample 7 found no operating point (gmin and source stepping failed) and was stopped after 15 minutes, so the bench now steers the operating point with a .nodeset on each ser4's xq and xb. The link, segment_skew and serialiser benches found their operating points without it.
