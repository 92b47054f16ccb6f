# Whole-circuit CPU time

The specification's aim is a sign-off under 30 minutes on 8 cores, with each whole-circuit run under 15 minutes of CPU. In the sign-off run of commit 521d0eb the rise bench took 2430 to 2520 s of CPU per corner and the stress bench 2110 to 2200 s, so the aim would need about three times less CPU per run. The wall time of the sign-off is set by these single runs, which cannot be split across cores.

## Where the time goes

The regulation deck of commit 4f81aa4 at tt (extracted core, 5 us) was cut to its first microsecond and run by hand with `rusage all`.

| quantity | value |
|---|---|
| time points, Newton iterations | 10658, 35435 |
| total analysis time | 100.0 s |
| device load | 87.8 s (88 %) |
| factor and solve | 6.8 s and 2.1 s |
| MOS instances (PSP), of them in the phase generator | 519, 287 |

About 9.4 ms go into each time point, and nine tenths of it into evaluating the PSP transistors and the r3_cmc resistors. The 0.25 ns maximum step allows 4000 points per microsecond, and the truncation error asks for 10658, so most points sit on the edges of the phase generator and the drivers that every slot carries.

## Attempts

| attempt | change | result |
|---|---|---|
| 1 | maximum step 2 ns, regulation bench at tt (commit 2be1763) | stopped with "timestep too small" at 3.51 us |
| 2 | KLU in place of the sparse solver, same first microsecond | 92.4 s against 100.0 s, because the matrix work is a tenth of the time |
| 3 | maximum step 0.5 ns and 1 ns, same first microsecond | 9307 and 8742 points, 91.0 and 89.4 s, because the truncation error sets most steps |

None of the solver-side changes comes near a factor of three, and the largest of them stopped a run, so the runs keep the project options with the 0.25 ns step. The levers that remain are structural: fewer devices evaluated, and fewer microseconds of whole circuit simulated.

## Structural levers

A whole-circuit run through a discharge interval at tt took about 7000 time points per microsecond with the pump idle, against 4000 for the 0.25 ns step alone, and the model's pump fit simulated the whole pump with its phase generator at four output voltages. Three levers were taken, each measured before it was kept.

| attempt | change | measured |
|---|---|---|
| 1 | model's pump fit from a block bench of the extracted core, its drivers, rail and bias, with the generator's phase timing from sources (Lunboost behavioural model document) | four pump points 56 to 65 s of CPU against 220 to 336 s, model figures within 1.1 % of the whole-pump fit |
| 2 | spans set by what each figure needs: the stress bench ends 1.7 us after DIS, once the stack has turned on from regulation; the re-enable bench carries the discharge and ends when READY has risen and VOUT has reached 3.84 V; the rise bench's end window is 12 to 12.5 us | stress 19 us instead of 22.3 us; the re-enable bench now also holds the rise to READY (25.5 us at tt) |
| 3 | the phase generator's clock input held through idle (design note: Phase generator: switching in idle) | 2 us of idle whole circuit at tt: 4391 against 6962 time points per microsecond, 64 s against 194 s |

signoff starts its runs in the order of the rows, locked rows first, so the re-enable rows lead the project rows. In the run below the three re-enable runs still started about 45 minutes into the spec group, behind every bench of a locked row.

## Result

A clean clone of commit 6755860, `.ci/run` with an empty HOME on 8 cores, took 4175 s of wall time, of which 3803 s were the spec group of signoff/lunboost.toml. It ended in SIGNOFF FAIL only because the model bench stopped at fast and 1.08 V (the enable deck's operating point, design note: Model bench: enable deck at fast and 1.08 V), which was mended after that run. The CPU below is ngspice's total analysis time of each run in that sign-off, and for the model bench the sum that it prints.

| bench | runs | CPU per run (s) | sum (s) |
|---|---|---|---|
| rise | 3 | 1631 to 1686 | 4968 |
| stress | 3 | 1757 to 1833 | 5387 |
| reenable | 3 | 1308 to 1370 | 3990 |
| model | 5 (fast at 1.08 V stopped) | 247 to 1015 | 3053 |
| regulation | 4 | 557 to 577 | 2274 |
| unloaded | 3 | 665 to 712 | 2055 |
| mismatch | 30 | 24 to 27 | 759 |
| timing | 3 | 173 to 179 | 529 |
| rail, release, discharge, startup | 12 | 1 to 67 | 320 |
| faults (aux_pullup_short, divider_unit_short) | 5 | 153 to 253 | 959 |

The simulations of the sign-off took 24,300 s of CPU, against about 29,400 s for commit 373c2c6, and the longest run 1833 s, against about 2700 s. The aim of 15,000 s and 30 minutes is not met. The whole-circuit runs still cost 65 to 135 s of CPU per simulated microsecond while the pump is active, and the rise, stress, re-enable, regulation and unloaded benches simulate about 200 us of it. The next lever is the count of devices evaluated in active slots: the phase generator holds 292 of about 525 MOS, and its settling count after IDLE falls is a wait that the sequencer's counter could hold.

## Time-out of the long runs

In the sign-off run of commit 2afe8c3 the machine ran about 1.5 times slower than before (stress bench 3173 to 3235 s of CPU against 2110 to 2200 s in the run of 521d0eb), and the re-enable runs ended after 56 to 58 minutes of wall time against the bench's 60 minute time-out. A run that passes its time-out fails the sign-off, so signoff/lunboost.toml now sets patience = 2, which doubles every time-out. No limit or figure changes with it.
