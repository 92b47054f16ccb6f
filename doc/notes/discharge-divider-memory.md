# Divider memory after a discharge

The gates of the upper stack devices no longer sit on the divider taps. MN2 takes G1, the higher of FB and VDD. MN3 takes G2, the higher of T2 and G1, and MN4 and MNB take G3, the higher of T3 and G2. Each maximum is a pair of 0.15/1 um PMOS in one NWell tied to its output, and MPD (0.15/0.5 um, gate on DISB) holds G1 at VDD while DISCHG is high. In regulation G2 = T2 and G3 = T3, so each device still holds about a quarter of VOUT. Through a discharge every gate stays at VDD or above down to 0 V, so the stack keeps its drive without any device driving FB, T2 or T3. The FB pull-up MPU is gone, and the cell's ports are unchanged.

## Failure

MPU held FB at VDD while DISCHG was high. The stack kept its drive down to 0 V, but the pull-up also lifted T2 and T3 through the divider and charged its compensation capacitors. When DIS fell, FB stayed about 1.1 V above VOUT/4 and decayed through about 1.75 MOhm per section, so the comparator saw the output far above target for microseconds after a re-enable, and the pull-up drew more than 1 uA through the divider while DIS was held.

The release bench (divider, stack, bias and comparator, 20 us discharge from 4.0 V, then VOUT rising at 0.8 V/us with the comparator strobed at each edge of a 10 MHz clock) and the discharge bench's held divider current, both as in commit cf03509, were run on the stack of commit 373c2c6.

| corner | fb_error_mv | trip_vout_v | idiv_held_ua, corner supply | at 1.32 V | at 1.08 V |
|---|---|---|---|---|---|
| tt | 1124.2 | 0.0015 | 0.901 | 0.993 | 0.810 |
| slow | 1034.6 | 2.571 | 0.582 | 0.716 | 0.582 |
| fast | 1181.6 | 3.944 | 1.505 | 1.505 | 1.227 |

At tt FIRE rose at the first strobe, 20 ns after the bias was enabled, and fell at the next one with VOUT at ground. At slow FIRE fell at 2.57 V, and at fast the residue had decayed enough by the time VOUT reached 3.94 V.

## Attempts

The first version drove G1 from a maximum selector of FB and VDD alone. At slow and 1.08 V, FB sits within 0.1 V of VDD in regulation, so neither PMOS conducts and G1 floated at 0.91 V. When the stack turned on, the channel charge of MN2 pulled G1 down to 0.6 V, and the discharge bench printed 1.455 V across MN2 and 1.464 V across the T2 selector.

The second version tied MN2's gate to VDD. The taps held their ratio, but with the stack off MN2 then holds about VOUT/2 - VDD, and a discharge-bench copy held at 5.0 V with no discharge showed 1.48 V at fast and a 1.08 V supply. That is above regulation, but the old stack, with MN2's gate on FB, held about VOUT/4 on each device there.

The final version keeps the selector for G1 and adds MPD, which supplies the channel charge from VDD at turn-on. The same copy then gave at most 1.19 V at 4.5 V, 1.34 V at 5.0 V and 1.48 V at 5.5 V (fast, 1.08 V).

## Figures

Discharge bench (45 pF from 4.16 V, no load, commit cf03509):

| corner, supply | vout_final_v | t_discharge_us | vmax_stack_v | vmax_upper_v | vmax_select_v | idiv_held_ua |
|---|---|---|---|---|---|---|
| tt, 1.2 V | 3.2e-5 | 5.94 | 1.257 | 1.200 | 1.203 | 2.8e-5 |
| slow, 1.08 V | 3.0e-6 | 7.90 | 1.193 | 1.193 | 1.187 | 1.1e-5 |
| fast, 1.32 V | 3.4e-4 | 5.04 | 1.392 | 1.319 | 1.322 | 2.9e-4 |
| tt, 1.32 V | 5.2e-5 | 4.94 | 1.354 | 1.320 | 1.323 | 4.2e-5 |
| slow, 1.32 V | 8.2e-6 | 5.05 | 1.351 | 1.320 | 1.333 | 1.1e-5 |
| tt, 1.08 V | 1.9e-5 | 7.42 | 1.129 | 1.122 | 1.083 | 1.8e-5 |
| fast, 1.08 V | 1.3e-4 | 7.24 | 1.189 | 1.105 | 1.083 | 2.2e-4 |

The divider current with DIS held is now below the solver's 1 nA current tolerance, so only its bound means anything. The old stack gave 6 to 50 mV after 20 us and 5.7 to 11.3 us to 0.2 V, so the discharge is also faster, because G2 and G3 stay at VDD or above where T2 and T3 used to fall with VOUT.

The largest pair at 1.32 V is the drain of MN1 against its gate at fast (1.392 V, old stack 1.357 V). With G1 at VDD in regulation, leakage parks N1 at 1.374 V at 85 C, 54 mV above its gate, where the old stack parked it at 1.101 V with the gate on FB, and the turn-on dip of SOFT adds the rest. At tt and slow the largest pair is MPS with SOFT below ground (1.354 and 1.351 V), as before.

Release bench (commit cf03509):

| corner | fb_error_mv | trip_vout_v |
|---|---|---|
| tt | -0.86 | 3.997 |
| slow | -0.43 | 3.968 |
| fast | -0.76 | 4.063 |

FB sits below ground at the first strobe by the comparator's own kick as its preamp starts. The trip figures follow the 50 ns strobe grid (40 mV of VOUT on this ramp) and the divider's lag on the ramp. Copies of the bench with the stack gates straight on the taps and no pull-up gave the same trips. At the trip FB was 6.0 mV below VOUT/4 at fast against 7.3 mV with the selectors, which charge G2 and G3 from the taps as VOUT rises, and 16.7 mV above it at slow against 14.8 mV, so the lag or lead on the ramp is the divider's own. With a 5 ns maximum step the bench stopped at slow with "timestep too small" at a strobe edge, and it runs at 2 ns.

## Regulation

The taps lost the gates of MN2, MN3, MN4 and MNB and the drain of MPU, and gained the gate and drain junction of one selector PMOS each. The divider's capacitors were sized with the old loads, so the comparator bench's step tracking moved by about 0.4% of a 10 mV FB step (fb_step_error_pct 0.063, 3.356, -2.808% before, -0.292, 2.974, -3.317% after at tt, slow, fast). Its offset is unchanged within one 0.25 mV strobe step, with 0.009, 0.028 and -0.419 mV before and 0.002, 0.023 and -0.553 mV after (commits 373c2c6 and cf03509).

The mismatch bench at tt (30 samples, 1.08 V, commit cf03509) gave an offset sigma of 2.04 mV, a ratio sigma of 1560 ppm and an output shift sigma of 7.74 mV, against 1.95 mV, 1560 ppm and 10.30 mV before. The ratio draws are the same, but the comparator sits after the stack in the deck, so with other devices in the stack every sample draws another comparator offset. A copy of the bench with the comparator ahead of the stack draws the same offsets for both stacks. There the offsets of the 30 samples agree within 0.39 mV (mean difference -0.013 mV, the larger ones one 0.5 mV strobe step of the ramp), the ratios within 14 ppm (mean -13 ppm, 0.05 mV at the output), and the output shift sigma is 12.19 mV before and 12.03 mV after. The version with MN2's gate on VDD stopped once with "timestep too small" in that copy (sample 3), and the final one ran every sample.

## Whole circuit

The stress and re-enable decks save the stack's inner nodes by name, so G1, G2 and G3 were added to their save lists with this change.

A copy of the re-enable deck with those nodes added to its save list was run on commit cf03509 at 1.32 V, taking 2249 s (tt), 2058 s (slow) and 2081 s (fast) of CPU. The largest pair is in the stack at every corner, the gate of MN1 against ground as SOFT overshoots VDD when DISB rises at the release: 1.406 V at tt, 1.409 V at slow and 1.402 V at fast, against 1.400, 1.406 and 1.394 V for the old stack (Lunboost, section Results). The soft-start devices are unchanged, and the few millivolts follow the lighter gate load on DISB. FIRE was high from EN to the end of the deck 3 us later, with VOUT at 3.22 V (tt), 3.20 V (slow) and 3.06 V (fast), and FB stayed within 11 mV of VOUT/4 through that rise. The stress deck and the rise of a re-enable through READY were not run.

