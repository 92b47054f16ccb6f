# Lunboost

Lunboost is a regulated 4.0 V program-voltage charge pump for embedded NVM on IHP SG13G2. It runs from the 1.2 V core supply (1.08 to 1.32 V, -20 to 85 C) and uses sg13_lv devices only, with no MOS terminal pair above 1.45 V. The pump is the four-phase, two-branch pump that suppresses return-back leakage (the master's thesis on a charge pump that suppresses return-back leakage without gate-oxide overstress, Chapter 4.2): small auxiliary PMOS devices and Cs capacitors turn every main transfer PMOS off before the branches swap, and a turn-off interval separates the main phases. Five stages of about 2.5 pF cap_cmim are driven from a rail regulated to the 1.0 V reference, so the pumping swing does not grow with the supply. A latched comparator gates the clock slot by slot (skip-mode regulation).

```
            CLK (10 MHz)                  VREF (1.0 V)
               |                       +-----+------------------+
  EN ---> [phasegen] --PA PB PC PD--> [drivers on VRAIL] --> [core] --+--> VOUT (4.0 V)
  DIS -->    ^   |  \                     ^                           |
             |   |   +--IDLE--> [bias] [rail] <-- VREF             [divider]
             |   +--STROBE--> [comparator] <-- FB ----------------+    |
             +------FIRE----------+  ^ VREF                        [discharge] <-- DIS
```

## Results

Figures from the first whole sign-off run (`.ci/run` on a clean clone of commit 45e2305, schematics, 2026-12-24, 32 minutes of wall time on 8 cores). Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs), at the supply named where a row sets its own.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| output at the end of the rise bench (function, function_tt) | 3.84 to 4.16 V | 4.014 V | 3.15 V | stops | met at tt, pending at slow and fast |
| rise time to 3.84 V | at most 12 us | 5.32 us | not reached | stops | pending |
| average output in regulation | 3.84 to 4.16 V | 4.015 V | 4.012 V | 4.013 V | met |
| ripple | at most 150 mV | 55.7 mV | 54.6 mV | 58.9 mV | met |
| supply current in regulation | at most 200 uA | 69.3 uA | | | met |
| divider current in regulation | at most 1 uA | 0.577 uA | 0.409 uA | 0.872 uA | met |
| unloaded output at 1.08 V | at least 4.5 V | 3.74 V | 5.92 V | 3.58 V | pending |
| stress at 1.32 V | at most 1.45 V | 1.354 V | stops | stops | met at tt, no slow or fast figure |
| output sigma, 30 samples at 1.08 V | at most 40 mV | 10.5 mV | | | met |
| bias start-up, current against preset | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| rail loop phase margin | at least 45 deg | 65.3 deg | 75.7 deg | 76.5 deg | met |
| discharge, VOUT 20 us after DISCHG | at most 0.2 V | 6.7 mV | 49.9 mV | 9.4 mV | met |
| turn-off interval | 1.5 to 6 ns | 3.38 to 3.39 ns | 4.10 to 4.14 ns | 2.87 to 2.88 ns | met |
| auxiliary fall after the main mid-point | at least 0 ns | 0.51 ns | 0.58 ns | 0.57 ns | met |
| main and auxiliary edges, 10 to 90% | 2 to 4 ns | 2.53 to 2.90 ns | 3.46 to 4.04 ns | 1.96 to 2.18 ns | pending |

"Stops" means that ngspice ended the run with "timestep too small" before the figure was reached (design note: Whole-circuit runs stopped with "timestep too small"). The unloaded output falls from its 4.0 V preset at tt and fast (design note: Unloaded output falls at tt and fast). Every row that is not met stands in signoff/pending with its reason, so the run ends in SIGNOFF OPEN, not SIGNOFF PASS.

## Blocks

| block | cell | source |
|---|---|---|
| four-phase generator | cp_phasegen | schematic/cp_phasegen.sch |
| bias reference | cp_bias | schematic/cp_bias.sch |
| driver rail | cp_rail | schematic/cp_rail.sch |
| main and auxiliary clock drivers | cp_driver, cp_driver_aux | schematic/cp_driver.sch, schematic/cp_driver_aux.sch |
| pump core | cp_core | schematic/cp_core.sch |
| divider | cp_divider | schematic/cp_divider.sch |
| comparator | cp_comparator | schematic/cp_comparator.sch |
| discharge stack | cp_discharge | schematic/cp_discharge.sch |
| pump (phase generator, rail, drivers, core) | cp_pump | spice/cp_pump.spice |
| analog top level | lunboost_analog | spice/lunboost_analog.spice |

`make` builds every netlist from the xschem sheets into build/xschem/.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V core supply |
| CLK | input | 10 MHz clock, 50% duty |
| VREF | input | 1.0 V reference, high impedance |
| EN | input | pump enable |
| DIS | input | discharge request, overrides EN |
| VOUT | output | program voltage, 20 pF and 5 uA load |
| FIRE | output | latest comparator decision, high while VOUT is below target |
| IDLE | output | phase generator stopped: main phases low, auxiliary phases high, bias and rail off |

## Running

On a machine with the tools below, `make tt` builds the netlists and runs the whole pump from enable at the typical corner, printing its figures. `make test` builds everything, runs the measurement tests and then the whole sign-off, and is what CI runs (`.ci/run`). `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (slow process at 1.32 V and 85 C, fast process at 1.08 V and -20 C, and each process corner with the other extreme of the passives), which sweeps/crossings.toml defines, and leaves its logs in build/crossings/. It is not part of CI.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice, xschem and the IHP SG13G2 PDK under PDK_ROOT (Magic, netgen and KLayout follow with the drawn core). `signoff run signoff/lunboost.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in signoff/lunboost.limits.toml and to the project's own rows in signoff/lunboost.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, one row each with its reason, and CI prints that list.

Every simulation runs with the ngspice options method=gear, reltol=1e-4, cshunt=1e-16, rshunt=1e12, abstol=1e-9 and vntol=1e-5, and every whole-circuit bench with a 0.25 ns maximum step. Without them the whole-circuit runs stop with "timestep too small". The design note on those stops compares the whole-circuit figures with runs at tighter tolerances (design note: Whole-circuit runs stopped with "timestep too small").

## Benches

CPU time per run of each bench, from ngspice's total analysis time in the first whole sign-off run (the runs of each bench go in parallel over the cores):

| bench | runs | CPU time per run | prints |
|---|---|---|---|
| rise | tt, slow, fast | 1415 s (tt), 1442 s (slow), stopped at 287 s (fast) | rise_us, vout_end_v |
| regulation | tt, slow, fast, slow at 1.0 V | 445 to 462 s | vout_avg_v, ripple_mv, idd_ua, idiv_ua |
| unloaded | tt, slow, fast at 1.08 V | 439 to 506 s | vout_v, vout_rise_v, drift_mv |
| stress | tt, slow, fast at 1.32 V | 1484 s (tt), stopped at 250 s (slow) and 80 s (fast) | vmax_v and peaks per group and stage |
| mismatch | 30 samples at tt, 1.08 V | about 25 s | vout_shift_mv, offset_mv |
| timing | tt, slow, fast | 138 to 143 s | turn-off, overlap, edges, strobe to sample |
| discharge | tt, slow, fast | 2 to 3 s | vout_final_v, t_discharge_us, vmax_stack_v, idiv_ua |
| rail | tt, slow, fast | 3 to 4 s | phase_margin_deg, iq_ua |
| startup | tt, slow, fast | 1 to 2 s | ibias_ratio |
| comparator | none (no row) | | resolve time, offset |

The CI run took 1932 s of wall time on 8 cores, over the 30 minute aim, although three whole-circuit runs stopped early.

## Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix. The Design review document keeps the failing cases found in the plan, with the fix and the test that covers each.
