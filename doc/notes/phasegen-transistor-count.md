# Phase generator: transistor count

Whole-circuit transients took about 130 s of CPU per simulated microsecond, and every MOS is evaluated at each 0.25 ns step. With its kit cells expanded, cp_phasegen held 466 of the circuit's roughly 560 MOS: 306 in nine sg13g2_dfrbp_1 and 50 in five xor2 and xnor2 cells. It now holds 249 with the same ports, function and timing. The regulation bench at tt then needs 352 s of CPU instead of 639 s.

## Design

The six RC delay halves are unchanged. The logic after them was redrawn as follows.

| group | before | after | how |
|---|---|---|---|
| RC delay halves | 36 | 36 | unchanged |
| clock input | 4 | 4 | buf_2 split into inv_1 (C0N) and inv_2 (C0), so C0N serves as a clock complement |
| windows and strobe | 58 | 22 | three transmission-gate XNORs (MWIN0, SX, AWIN), GAP and MWIN as two inverters after MWIN0 |
| requests, toggle, idle | 42 | 40 | toggle flip-flop and its XOR replaced by a NOR latch |
| phase outputs | 20 | 20 | PA and PB take MWIN0, PC and PD as before |
| slot flip-flops | 170 | 68 | GA, GB, RUN and RUN2 drawn from sg13_lv devices |
| settling count | 136 | 59 | a toggle and two stages instead of a four-stage shift register |
| total | 466 | 249 | |

The slot flip-flops are master-slave latches. A transmission gate writes each latch and a clocked inverter holds it, so every storage node is driven while CLK is stopped, and the keepers never fight a pass gate because the clock turns them off first. GAP and MWIN clock all four, and MWIN is GAP through one inverter. RUN and RUN2 have 16 MOS each. In GA and GB (18 each) the output inverter is a NOR with READYN, so READY low holds both slots shut whether or not CLK runs. READY also enters FS, which keeps the masters clear through the count, so no slot can open mid-slot as READYN releases GA and GB.

The toggle is a latch of two NOR gates that GA sets and GB resets. It names the branch that fired last, so fired slots still alternate across skipped slots.

MWIN0 is C1 xnor C2, steered by C1 and its drive inverter DRV2A, with C2 and DRV3A as the passed inputs. GAP is MWIN0 through one inverter, and PA and PB are gated by MWIN0 itself, so the window has closed before GA or GB can change. AWIN is steered by C0 and passes C3 or C3N. DRV3A lags C2 because it drives its rppd, and the C3N inverter is drawn at 0.3u and 0.45u so that C3N lags C3 by about as much. The extra delay then falls on both the main rise and the auxiliary fall of the same slots. With a kit inverter for C3N the overlap at slow alternated between 0.50 and 0.59 ns from slot to slot (per-slot values of the timing bench), against 0.57 ns in both slot types now.

HALF toggles on every C0 rise, and COUNT and READY shift a zero in on each HALF rise, the second of which is the fourth C0 rise. IDLE sets all three stages, so READY is low while idle and each count starts from the same state. In the timing bench at tt IDLE falls at 151 ns and READY rises at 521 ns, as with the old sheet.

The count was not shortened. The rail bench gives ramp_ns of 257 ns at tt, 352 ns at slow and 210 ns at fast, and the count of three to four CLK periods (300 to 400 ns) is already below twice the ramp at every corner.

## Static hold

A hand-run deck with the timing bench's drivers at fast (ff, 1.32 V, 85 C) stopped CLK for 4.5 us, once high and once low, both with a slot open and while idle. PA, PB, PC, PD, IDLE, READY, GA and GB moved by less than 1 mV in each case.

## Figures

Each figure comes from the bench and corner named, with the old sheet (before) and the new one (after) run from copies of the same project. The slow and fast crossings are the timing bench at slow with vdd = 1.32 V and at fast with vdd = 1.08 V.

| bench | corner | figure | before | after |
|---|---|---|---|---|
| timing | tt | turnoff_min_ns | 3.39 | 3.38 |
| timing | slow | turnoff_min_ns | 4.11 | 4.10 |
| timing | fast | turnoff_min_ns | 2.88 | 2.87 |
| timing | tt | overlap_ns | 0.52 | 0.50 |
| timing | slow | overlap_ns | 0.60 | 0.57 |
| timing | fast | overlap_ns | 0.58 | 0.57 |
| timing | tt | main_rise_ns / main_fall_ns | 2.84 / 2.53 | 2.84 / 2.53 |
| timing | slow | main_rise_ns / main_fall_ns | 3.94 / 3.47 | 3.94 / 3.47 |
| timing | fast | main_rise_ns / main_fall_ns | 1.97 / 1.97 | 1.97 / 1.97 |
| timing | tt | aux_fall_ns / aux_rise_ns | 2.86 / 2.90 | 2.86 / 2.90 |
| timing | slow | aux_fall_ns / aux_rise_ns | 3.99 / 4.04 | 3.99 / 4.04 |
| timing | fast | aux_fall_ns / aux_rise_ns | 2.18 / 2.01 | 2.18 / 2.01 |
| timing | tt | strobe_to_sample_ns | 6.51 | 6.54 |
| timing | slow | strobe_to_sample_ns | 8.30 | 8.35 |
| timing | fast | strobe_to_sample_ns | 5.36 | 5.38 |
| timing | tt | sequence_ns | 18.4 | 18.4 |
| timing | slow | sequence_ns | 23.9 | 24.0 |
| timing | fast | sequence_ns | 14.9 | 14.9 |
| timing | tt | idd_ua | 17.5 | 13.6 |
| timing | slow | idd_ua | 13.5 | 10.2 |
| timing | fast | idd_ua | 26.4 | 21.7 |
| timing | tt | idle_delay_ns | 52.9 | 52.9 |
| timing | slow | idle_delay_ns | 55.2 | 55.2 |
| timing | fast | idle_delay_ns | 51.5 | 51.4 |
| timing | tt | idle_in_skip_v | 0.030 | 0.013 |
| timing | slow | idle_in_skip_v | 0.022 | 0.010 |
| timing | fast | idle_in_skip_v | 0.041 | 0.019 |
| timing | tt | dischg_before_dis_v | 3.2e-5 | 6.3e-6 |
| timing | slow | dischg_before_dis_v | 1.8e-5 | 4.1e-6 |
| timing | fast | dischg_before_dis_v | 6.3e-5 | 1.9e-5 |
| timing | tt, slow, fast | idle_main_max_v | 6.9e-8, 2.2e-9, 5.6e-6 | 6.8e-8, 1.7e-9, 5.6e-6 |
| timing | tt, slow, fast | idle_aux_min_v, dischg_v | 1.0, VDD | 1.0, VDD |
| timing | tt, slow, fast | aux_unfinished_slots, alternation_errors, skip_errors | 0, 0, 0 | 0, 0, 0 |
| timing | slow crossing | turnoff_min_ns / overlap_ns | 3.22 / 0.24 | 3.21 / 0.22 |
| timing | fast crossing | turnoff_min_ns / overlap_ns | 3.21 / 0.72 | 3.19 / 0.71 |
| timing | tt / slow / fast | CPU time (s) | 267 / 282 / 285 | 126 / 125 / 129 |
| regulation | tt | vout_avg_v | 4.013 | 4.013 |
| regulation | tt | ripple_mv | 58.9 | 58.7 |
| regulation | tt | idd_ua | 70.8 | 67.4 |
| regulation | tt | CPU time (s) | 639 | 352 |

The two regulation runs were made at the same time on the same machine, and the CPU time is ngspice's total analysis time for the 5 us transient. The generator's supply current in the timing bench is 4 to 5 uA lower at every corner.

## Later changes

The current-starved delay cells and their bias, which replaced the RC halves, bring the sheet to 285 MOS (design note: Phase generator: turn-off interval across corners). The rail now holds VREF through idle, so the enable ramps quoted above no longer occur and the settling count need not cover them (design note: cp_rail: rail held through idle).
