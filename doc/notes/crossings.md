# Crossings of the supply, temperature and passive ranges

`make crossings` runs the shortest bench of each block at four crossings that the corners do not cover, defined in sweeps/crossings.toml: slow process at 1.32 V and 85 C (slow_hot), fast process at 1.08 V and -20 C (fast_cold), slow process with the best-case passives at 1.08 V and -20 C (slow_bcs), and fast process with the worst-case passives at 1.32 V and 85 C (fast_wcs). The figures below come from one run of the target on commit dec1d9c, with the comparator bench run again on its corrected deck (see below). Every row judged there was met.

| bench | figure | slow_hot | fast_cold | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| timing | turn-off interval (ns) | 4.39 to 4.60 | 2.58 to 2.79 | 3.63 to 3.85 | 3.37 to 3.66 |
| timing | overlap (ns) | 2.21 | 1.03 | 1.59 | 1.50 |
| timing | edges, 10 to 90% (ns) | 3.29 to 3.90 | 2.02 to 2.55 | 2.27 to 2.66 | 2.99 to 3.80 |
| timing | VRAIL while firing (V) | 0.965 | 0.966 | 0.953 | 0.973 |
| rail | phase margin (deg) | 50.4 | 63.0 | 71.3 | 55.4 |
| rail | offset at rest (mV) | 0.45 | -0.58 | -2.88 | 2.76 |
| rail | lowest VRAIL while firing (V) | 0.922 | 0.932 | 0.921 | 0.932 |
| startup | bias current against preset | 1.000 | 1.000 | 1.000 | 1.000 |
| discharge | VOUT 20 us after DISCHG (mV) | 8.4 | 6.5 | 32.0 | 5.7 |
| discharge | stack peak (V) | 1.320 | 1.121 | 1.147 | 1.320 |
| comparator | resolve time (ns), offset (mV) | 0.45, 0.00 | 0.41, 0.01 | 0.67, 0.13 | 0.31, -0.33 |
| stage | kick ratio | 0.80 to 0.81 | 0.76 to 0.78 | 0.78 to 0.79 | 0.79 to 0.81 |
| stage | peak well forward bias (V) | 0.44 to 0.79 | 0.39 to 0.73 | 0.40 to 0.84 | 0.42 to 0.69 |

The shortest turn-off interval (2.58 ns) and the fastest edge (2.02 ns) are at fast_cold, and the longest edge (3.90 ns) at slow_hot, each inside the specification's window.

## Comparator bench in idle

On commit d138a82 the comparator bench stopped at fast_wcs with "timestep too small" at 2.62 us, during its input ramp. After the wire loads were added to the comparator's nets that run passed, and the bench stopped at slow_bcs instead, at 5.02 us, 20 ns after IDLE rose. The waveforms at the stop show the preamplifier off, both of its outputs at the supply, and the latch regenerating from an exactly balanced state on a strobe. The bench kept strobing the comparator in idle, which the phase generator never does (STROBE is the NOR of its strobe pulse and IDLE). The bench now gates its strobe with IDLE through a kit NOR2 in the same way. Every crossing and corner then runs to its end, and the comparator's idle current falls from 1.3 to 2.3 uA (the latch resolving a metastable state at every strobe) to at most 0.03 uA.
