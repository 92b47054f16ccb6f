# Phase generator: turn-off interval across corners

The current-starved delays followed the bias current, and the constant-gm reference with its rhigh resistor moves that current from 1.02 uA at slow to 4.35 uA at fast, against 1.99 uA at tt (startup bench, ibias_ua). The rhigh sheet resistance spans 1020 to 1700 ohm/sq between bcs and wcs, its temperature coefficient adds to this, and the reference runs near weak inversion, where its current rises with absolute temperature. The delays also scale with the supply, so the delay chain spanned almost a factor of six from fast to slow.

With the turn-off interval set to 3.23 ns at tt, the timing bench gave 10.19 ns at slow and 0.31 ns at fast, against the window of 1.5 to 6 ns. The overlap of the auxiliary fall went from 1.68 ns at tt to 0.33 ns at fast and 5.92 ns at slow. At slow the whole chain (auxiliary return, turn-off and overlap) took most of the 50 ns slot, and the auxiliary driver output did not reach 10% before the next slot started.

Every delay half is now an RC ramp. A kit inverter drives an rppd resistor into a MIM cap, and a detector inverter with 0.5 um long devices (which keeps the crossing current small on the slow ramp) and a kit inverter square the edge. The delay follows R C and the detector's trip ratio, not the bias current. rppd is used rather than rhigh because its sheet resistance spans only 234 to 286 ohm/sq and its temperature coefficient is 170 ppm/K, against -2300 ppm/K for rhigh, so the R C product moves about 1.5 times from fast to slow. The driver edges take part of the delay at the 10% crossings, and they are slower at slow, which narrows the spread of the turn-off interval further.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | single-half delay cells, 12 fF turn-off cap (hand-run deck with the timing bench's drivers and loads) | 3.54 to 6.17 ns | not run | not run |
| 2 | two-half delay cells, 9 fF per half (same deck) | 3.13 to 3.37 ns | 9.93 ns | 0.30 ns |
| 3 | two-half delay cells, 8 fF plus 1 fF wire per half, timing bench | 3.23 ns | 10.19 ns | 0.31 ns |
| 4 | two RC halves, 115 um rppd into 40 fF per half, timing bench | 3.39 ns | 4.11 ns | 2.88 ns |

With attempt 4 the timing bench gives:

| figure | tt | slow | fast |
|---|---|---|---|
| turnoff_min_ns | 3.39 | 4.11 | 2.88 |
| overlap_ns | 0.52 | 0.60 | 0.58 |
| main_rise_ns / main_fall_ns | 2.84 / 2.53 | 3.94 / 3.47 | 1.97 / 1.97 |
| aux_fall_ns / aux_rise_ns | 2.86 / 2.90 | 3.99 / 4.04 | 2.18 / 2.01 |
| strobe_to_sample_ns | 6.51 | 8.30 | 5.36 |
| sequence_ns | 18.4 | 23.9 | 14.9 |
| idd_ua | 17.5 | 13.5 | 26.4 |

At the supply crossings the same bench gives a turn-off interval of 3.22 ns and an overlap of 0.24 ns for slow process at 1.32 V, and 3.21 ns and 0.72 ns for fast process at 1.08 V.

The auxiliary rise at slow is 0.04 ns above 4 ns. The pull-up of cp_driver_aux moves by a factor of 2.0 from fast to slow, so a width that keeps the fast rise at 2 ns leaves the slow rise at the upper limit.
