# Crossings of the supply, temperature and passive ranges

`make crossings` runs the shortest bench of each block at four crossings that the corners do not cover, defined in sweeps/crossings.toml: slow process at 1.32 V and 85 C (slow_hot), fast process at 1.08 V and -20 C (fast_cold), slow process with the best-case passives at 1.08 V and -20 C (slow_bcs), and fast process with the worst-case passives at 1.32 V and 85 C (fast_wcs). The figures below come from one run of the target on commit d138a82. Every row judged there was met, and one run stopped.

| bench | figure | slow_hot | fast_cold | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| timing | turn-off interval (ns) | 3.93 to 4.17 | 2.36 to 2.58 | 3.31 to 3.55 | 3.07 to 3.35 |
| timing | overlap (ns) | 1.94 | 0.91 | 1.39 | 1.36 |
| timing | edges, 10 to 90% (ns) | 3.29 to 3.90 | 2.02 to 2.55 | 2.27 to 2.66 | 2.99 to 3.80 |
| timing | VRAIL while firing (V) | 0.965 | 0.966 | 0.953 | 0.973 |
| rail | phase margin (deg) | 50.4 | 63.0 | 71.3 | 55.4 |
| rail | offset at rest (mV) | 0.45 | -0.58 | -2.88 | 2.76 |
| rail | lowest VRAIL while firing (V) | 0.922 | 0.932 | 0.921 | 0.932 |
| startup | bias current against preset | 1.000 | 1.000 | 1.000 | 1.000 |
| discharge | VOUT 20 us after DISCHG (mV) | 8.4 | 6.5 | 32.0 | 5.7 |
| discharge | stack peak (V) | 1.320 | 1.121 | 1.147 | 1.320 |
| comparator | resolve time (ns), offset (mV) | 0.43, 0.00 | 0.44, 0.01 | 0.74, 0.13 | stopped |
| stage | kick ratio | 0.80 to 0.81 | 0.76 to 0.78 | 0.78 to 0.79 | 0.79 to 0.81 |
| stage | peak well forward bias (V) | 0.44 to 0.79 | 0.39 to 0.73 | 0.40 to 0.84 | 0.42 to 0.69 |

The shortest turn-off interval (2.36 ns) and the fastest edge (2.02 ns) are at fast_cold, and the longest edge (3.90 ns) at slow_hot, each inside the specification's window.

The comparator bench at fast_wcs stopped with "timestep too small" at 2.62 us on node vdd, during its input ramp, so the comparator has no figure there. The comparator's resolve time and offset at the other three crossings and at the corners do not point to a fault of the block, and the stop is of the kind described in the design note on the whole-circuit time step. It stays on the pending list until the bench runs to its end there.
