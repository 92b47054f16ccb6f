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

None of the solver-side changes comes near a factor of three, and the largest of them stopped a run. The remaining way is fewer device evaluations per slot, which means a phase generator with fewer transistors or a behavioural stand-in, and neither is a transistor-level sign-off of this circuit. The aim is therefore out of reach for this circuit, and the runs keep the project options with the 0.25 ns step.

## Time-out of the long runs

In the sign-off run of commit 2afe8c3 the machine ran about 1.5 times slower than before (stress bench 3173 to 3235 s of CPU against 2110 to 2200 s in the run of 521d0eb), and the re-enable runs ended after 56 to 58 minutes of wall time against the bench's 60 minute time-out. A run that passes its time-out fails the sign-off, so signoff/lunboost.toml now sets patience = 2, which doubles every time-out. No limit or figure changes with it.
