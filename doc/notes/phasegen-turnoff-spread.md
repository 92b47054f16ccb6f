# Phase generator: turn-off interval across corners

## Design

Each delay of cp_phasegen is a pair of current-starved halves on VRAIL. In a half, a PMOS and an NMOS source drive a MIM cap through switches placed at the ramp node. A long-channel detector and an inverter square the ramp. Each half inverts, so on every CLK edge one half ramps down and the other ramps up, and the detector's trip point cancels from the sum. The delay of a pair is then close to C VRAIL / I.

The cell current comes from VREF. An NMOS-input amplifier (M401 to M405) drives the pass device M406, which forces VREF on BIASSET across R401, an rppd of about 370 kOhm. The set current (2.7 uA at tt) is copied by M407 into the NMOS reference NCELL, and by M409 into the PMOS reference PCELL, whose diode M410 sits on VRAIL. Every cell source carries twice the reference. With VRAIL regulated to VREF, the delay follows the rppd and MIM values only, each of which moves by about 10% at the corners, and not the supply or the constant-gm bias.

| delay | cap per half | detector | switches (PMOS / NMOS) | sets |
|---|---|---|---|---|
| C0 to C1 | 3.3 um square | 0.6u / 0.3u, 1.5u long | 1.5u / 0.6u | auxiliary return to main fall, strobe width |
| C1 to C2 | 2.6 um square | 0.6u / 0.3u, 1.5u long | 1.5u / 0.6u | turn-off interval |
| C2 to C3 | 2 um square | 0.6u / 0.3u, 0.5u long | 0.45u / 0.3u | start of the auxiliary fall after the main mid-point |

The 1.5u detectors of the first two delays add a delay of their own that moves less over the corners than the ramp does, and this narrows the spread of the turn-off interval (attempts 10 to 12 below). The overlap delay keeps a 0.5u detector because it must stay short.

A level shifter takes each pair's output to the VDD logic and gives C1, C2 and C3 with their complements (C1B, C2B, C3B), which replace the drive inverters and the C3N inverter of the RC sheet. The windows, slot flip-flops, toggle, idle and settling logic are unchanged, as are the branch select from TOG and TOGB and the clearing of TOG in IDLE. EN and DIS still act only at slot boundaries, IDLE still rises only after the closing main phase has fallen, and IDLE then removes NBIAS, which turns the amplifier and every cell off. GA and GB are held low by READYN in idle, so PA and PB stay low and PC and PD high whatever the delay nodes do.

The amplifier loop has a Miller cap C401 (14 um square) with the rppd R402 in series to cancel its right-half-plane zero. Its feedback input is the port BIASSENSE, which cp_pump joins to BIASSET (net DELAYSET), so a bench can open the loop there as the rail bench does at SENSE. The amplifier's tail comes from NBIAS, so the loop has no zero-current state of its own, and the timing bench starts it from 0 V on every node.

cp_phasegen now holds 285 MOS with its kit cells expanded, against 249 with the RC halves.

| port | direction | description |
|---|---|---|
| VREF | input | 1.0 V reference, amplifier gate only |
| BIASSET | inout | set resistor and pass device drain |
| BIASSENSE | input | amplifier feedback input, joined to BIASSET outside the cell |
| VRAIL | inout | supply of the delay cells and their PMOS reference |

The port order is CLK EN DIS FIRE NBIAS PBIAS VREF BIASSET BIASSENSE VRAIL VDD PA PB PC PD STROBE IDLE DISCHG VSS.

## Results

The timing bench now feeds the drivers from cp_rail, itself fed from VREF through 10 kOhm. The figures in the first table are from that bench. The second table is a hand-run copy of the same deck with VRAIL from an ideal 1.0 V source through 1 Ohm, which shows the generator and drivers on their own. The corners are `signoff sim` runs of the timing bench. The crossings were run by hand from the signoff decks of slow and fast with the supply and temperature changed, and so were the ideal-rail runs. Those hand runs, except the ideal-rail run at slow, used the bench before CLK was held high for the loop's operating point, which leaves the transient unchanged. The supply current of the generator is idd_ua (VDD) plus gen_rail_ua (VRAIL).

With cp_rail, every-slot firing pulls VRAIL down (rail_v), and the timing then follows the rail (design note: Phase generator timing depends on the driver rail).

| figure | tt | slow | fast | slow process, 1.32 V, 85 C | fast process, 1.08 V, -20 C |
|---|---|---|---|---|---|
| rail_v (V) | 0.810 | 0.640 | 0.948 | 0.826 | 0.805 |
| turnoff_min_ns / turnoff_max_ns | 2.96 / 3.37 | -0.48 / 97.72 | 2.68 / 2.94 | 3.72 / 4.12 | 2.20 / 2.50 |
| overlap_ns | 1.69 | -20.60 | 0.89 | 2.35 | 1.06 |
| main_rise_ns / main_fall_ns | 4.45 / 3.00 | 23.29 / 11.89 | 2.77 / 2.22 | 5.43 / 3.69 | 2.96 / 2.34 |
| aux_fall_ns / aux_rise_ns | 3.48 / 3.14 | 9.31 / 18.32 | 2.63 / 2.17 | 4.27 / 3.84 | 2.72 / 2.29 |
| edge_min_ns / edge_max_ns | 2.46 / 4.45 | 4.65 / 23.29 | 2.16 / 2.77 | 3.27 / 5.43 | 2.12 / 2.96 |
| strobe_to_sample_ns | 7.50 | 16.00 | 6.01 | 9.42 | 5.77 |
| sequence_ns | 23.3 | 285.0 | 17.2 | 28.7 | 17.7 |
| alternation_errors / skip_errors / aux_unfinished_slots | 0 / 0 / 0 | 6 / 1 / 9 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| idle_delay_ns | 54.6 | 64.6 | 52.7 | 56.6 | 52.7 |
| idle_main_max_v (V) | -1.3e-05 | -2.5e-05 | 1.6e-05 | -1.3e-05 | -1.1e-05 |
| idle_aux_min_v (V) | 0.561 | 0.418 | 0.562 | 0.604 | 0.544 |
| idd_ua + gen_rail_ua | 16.5 + 4.6 | 16.6 + 3.3 | 27.2 + 6.1 | 17.4 + 4.4 | 16.8 + 5.2 |
| bias_pm_deg | 76.2 | 84.1 | 61.2 | 73.4 | 77.0 |
| bias_loop_db / bias_unity_mhz | 44.6 / 9.4 | 39.6 / 5.2 | 44.3 / 16.5 | 46.0 / 8.9 | 37.1 / 10.0 |
| bias_set_v (V) | 0.995 | 0.994 | 0.998 | 0.996 | 0.995 |
| bias_start_ns | 46.5 | 130.7 | 17.5 | 38.8 | 47.5 |

With VRAIL from an ideal 1.0 V source:

| figure | tt | slow | fast | slow process, 1.32 V, 85 C | fast process, 1.08 V, -20 C |
|---|---|---|---|---|---|
| turnoff_min_ns / turnoff_max_ns | 3.16 / 3.40 | 3.80 / 4.07 | 2.74 / 3.02 | 3.92 / 4.16 | 2.36 / 2.58 |
| overlap_ns | 1.07 | 1.45 | 0.78 | 1.49 | 0.69 |
| main_rise_ns / main_fall_ns | 2.86 / 2.64 | 3.50 / 3.17 | 2.28 / 2.21 | 3.60 / 3.28 | 2.22 / 2.12 |
| aux_fall_ns / aux_rise_ns | 3.12 / 2.93 | 3.73 / 3.54 | 2.58 / 2.37 | 3.82 / 3.63 | 2.51 / 2.32 |
| edge_min_ns / edge_max_ns | 2.64 / 3.12 | 3.17 / 3.73 | 2.20 / 2.58 | 3.27 / 3.82 | 2.12 / 2.51 |
| strobe_to_sample_ns | 7.32 | 8.98 | 6.03 | 9.11 | 5.63 |
| sequence_ns | 20.7 | 25.2 | 17.1 | 25.5 | 16.2 |
| alternation_errors / skip_errors / aux_unfinished_slots | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| idle_delay_ns | 54.6 | 56.9 | 52.7 | 56.5 | 52.7 |
| idle_main_max_v (V) | 4.7e-07 | 6.4e-08 | 3.1e-05 | 7.3e-07 | 4.8e-07 |
| idle_aux_min_v (V) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| idd_ua + gen_rail_ua | 16.3 + 5.4 | 12.0 + 5.0 | 27.2 + 6.3 | 17.2 + 5.0 | 16.6 + 6.1 |
| bias_pm_deg | 76.2 | 84.1 | 61.2 | 73.4 | 77.0 |
| bias_loop_db / bias_unity_mhz | 44.6 / 9.4 | 39.6 / 5.2 | 44.3 / 16.5 | 46.0 / 8.9 | 37.1 / 10.0 |
| bias_set_v (V) | 0.995 | 0.994 | 0.998 | 0.996 | 0.995 |
| bias_start_ns | 46.1 | 162.9 | 14.9 | 37.8 | 47.5 |

The generator with its new bias draws 21.7 uA at tt (idd_ua plus gen_rail_ua, ideal rail), against the 35 uA budget, and 33.5 uA at fast. The amplifier keeps BIASSET within 6 mV of VREF, and its phase margin is 61 to 84 deg over the corners and crossings. BIASSET settles within 1% between 15 and 163 ns after NBIAS rises, well inside the settling count of three to four CLK periods.

With the ideal rail every target is met at every corner and crossing. The turn-off interval is 2.36 to 4.16 ns, inside the aim of 2.5 to 4.5 ns except at the fast crossing (2.36 ns). The overlap is 0.69 to 1.49 ns, and every auxiliary fall is slower than the main rise of the same corner. The edges are 2.12 to 3.82 ns.

The R C product moves by only 1.4 from fast to slow (MIM 29.3 to 35.7 fF for a 4.6 um square cap, set current 6.0 to 5.3 uA in a hand-run deck of the bias at fast and slow). With 0.5u detectors (attempt 10) the pair delay moved by 1.8 and the turn-off interval by 2.3, because the start of each ramp, the detectors and the level shifters all slow down at ss and -20 C on a 1.0 V rail, while the driver's fall to 10%, which is subtracted from the pair delay, moves by only 1.44. The 1.5u detectors bring the spread of the turn-off interval down to 1.5 between fast and slow.

The timing bench takes 162 s of CPU at tt (ngspice total analysis time), against 126 s with the RC halves and the ideal rail. The regulation bench at tt gives vout_avg_v 4.013 V, ripple_mv 56.9 and idd_ua 77.7 in 508 s of CPU, against 67.4 uA and 352 s with the RC halves, and 4.013 V at 1.0 V supply.

## Attempts

Attempts 1 to 3 biased current-starved cells on VDD from the constant-gm reference, whose current moves from 1.02 uA at slow to 4.35 uA at fast (startup bench, ibias_ua), so the turn-off interval spanned almost a factor of 30. Attempt 4 replaced each half by a kit inverter driving rppd into a MIM cap, which tracked R C but was not the current-starved line of the specification. Attempts 5 to 12 are the present cells. The figures are the turn-off interval unless the row names the pair delay.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | single-half delay cells on the constant-gm bias, 12 fF turn-off cap (hand-run deck with the timing bench's drivers and loads) | 3.54 to 6.17 ns | not run | not run |
| 2 | two-half delay cells, 9 fF per half (same deck) | 3.13 to 3.37 ns | 9.93 ns | 0.30 ns |
| 3 | two-half delay cells, 8 fF plus 1 fF wire per half, timing bench | 3.23 ns | 10.19 ns | 0.31 ns |
| 4 | two RC halves, 115 um rppd into 40 fF per half, timing bench | 3.39 ns | 4.11 ns | 2.88 ns |
| 5 | current-starved pair on VRAIL with sources at twice a VREF/R reference, switches between the rail and the sources (hand-run deck of one pair, ideal 1.0 V rail, pair delay) | 24.9 ns | not run | not run |
| 6 | switches moved to the ramp node, 30 fF ideal caps (same deck, pair delay, rising / falling CLK edge) | 5.4 / 5.8 ns | 6.6 / 7.0 ns | 4.5 / 4.8 ns |
| 7 | 4.6 um square MIM per half (same deck, pair delay) | 5.8 / 6.4 ns | 7.8 / 8.3 ns | 4.3 / 4.7 ns |
| 8 | turn-off pair 4.3 um square, timing bench with cp_rail | 3.51 to 3.86 ns | no valid figure (VRAIL 0.63 V) | 2.39 to 2.60 ns |
| 9 | the same with an ideal 1.0 V rail (hand-run copy of the timing bench) | 3.71 to 3.89 ns | 5.31 to 5.52 ns | 2.47 to 2.68 ns |
| 10 | turn-off pair 4 um square (hand-run copy of the timing bench, ideal 1.0 V rail) | 2.95 to 3.11 ns | 4.34 to 4.55 ns | 1.89 to 2.09 ns |
| 11 | 1.5u detectors and 1.5u / 0.6u switches in the first two pairs, caps 3.3 and 2.35 um square (as attempt 10) | 2.75 to 2.99 ns | 3.29 to 3.55 ns | 2.44 to 2.71 ns |
| 12 | turn-off pair 2.6 um square (as attempt 10) | 3.16 to 3.40 ns | 3.80 to 4.07 ns | 2.74 to 3.02 ns |

At the fast crossing (fast process, 1.08 V, -20 C) attempts 10, 11 and 12 gave 1.87 to 2.02, 2.06 to 2.29 and 2.36 to 2.58 ns, and at the slow crossing 4.02 to 4.19, 3.39 to 3.63 and 3.92 to 4.16 ns.

In attempt 5 the cell sources run in weak inversion, and the drop across a switch between the source and the rail cut the source's gate drive enough to divide its current by about four. Attempt 12 is the sheet as it stands.
