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

Figures from the sign-off run of commit d138a82 (`.ci/run` on a clean clone, 2026-12-24, schematic netlists with estimated wire loads; no figure comes from an extracted layout or from the model yet). Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs), at the supply named where a row sets its own.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| output at the end of the rise bench (function, function_tt) | 3.84 to 4.16 V | stopped | 4.007 V | 4.009 V | met at slow and fast, pending at tt |
| rise time to 3.84 V | at most 12 us | stopped | 5.38 us | 4.52 us | met at slow and fast, pending at tt |
| average output in regulation | 3.84 to 4.16 V | 4.014 V | 4.012 V | 4.012 V | met |
| ripple | at most 150 mV | 57.0 mV | 55.8 mV | 55.7 mV | met |
| supply current in regulation | at most 200 uA | 114.0 uA | | | met |
| divider current in regulation | at most 1 uA | 0.572 uA | 0.417 uA | 0.877 uA | met |
| unloaded output at 1.08 V (schematic core) | at least 4.5 V | 5.62 V | 5.65 V | 5.54 V | met on the schematic, extracted core pending |
| stress at 1.32 V (schematic core) | at most 1.45 V | 1.389 V | 1.362 V | 1.357 V | met on the schematic, extracted core pending |
| output sigma, 30 samples at 1.08 V | at most 40 mV | 10.6 mV | | | met |
| regulation at a 1.0 V supply (stretch) | 3.84 to 4.16 V | | 4.014 V | | met |
| bias start-up, current against preset | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| rail loop phase margin | at least 45 deg | 56.3 deg | 71.2 deg | 54.5 deg | met |
| discharge, VOUT 20 us after DISCHG | at most 0.2 V | 6.7 mV | 49.6 mV | 9.4 mV | met |
| turn-off interval | 1.5 to 6 ns | 3.17 to 3.41 ns | 3.83 to 4.10 ns | 2.76 to 3.03 ns | met |
| auxiliary fall after the main mid-point | at least 0 ns | 1.40 ns | 1.92 ns | 1.01 ns | met |
| main and auxiliary edges, 10 to 90% | 2 to 4 ns | 2.65 to 3.17 ns | 3.22 to 3.84 ns | 2.06 to 2.61 ns | met |
| both main phases high (unloaded, stress) | 0 ns | 0 | 0 | 0 | met |

"Stopped" means that ngspice ended the rise bench at tt with "timestep too small" at 2.81 us (design note: Whole-circuit runs stopped with "timestep too small"). In the stress bench the largest pair is the stage-5 NMOS at tt (1.389 V), and the well junctions of the core reach 0.90 to 1.02 V forward in the power-up and rise (vfwd_v), a figure that the stage bench with the kit's isolation box quantifies (design note: Pump core: well junctions). The 30 mismatch samples give a comparator offset sigma of 2.0 mV and a divider ratio sigma of 0.15% (1530 ppm). The crossings of the ranges are recorded in the design note on crossings. Every row that is not met stands in signoff/pending with its reason, so the run ends in SIGNOFF OPEN, not SIGNOFF PASS.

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

CPU time per run of each bench, from ngspice's total analysis time in the sign-off run of commit d138a82. Other simulations shared the 8 cores during that run, so the times are high by up to about a half.

| bench | runs | CPU time per run | prints |
|---|---|---|---|
| rise | tt, slow, fast | 2322 to 2380 s (tt stopped at 561 s) | rise_us, vout_end_v, vrail_min_v, both_high_ns |
| regulation | tt, slow, fast, slow at 1.0 V | 629 to 858 s | vout_avg_v, ripple_mv, idd_ua, idiv_ua |
| unloaded | tt, slow, fast at 1.08 V | 781 to 1026 s | vout_v, vout_rise_v, drift_mv, both_high_ns |
| stress | tt, slow, fast at 1.32 V | 2147 to 2284 s | vmax_v, peaks per group and stage, vfwd per stage, both_high_ns |
| mismatch | 30 samples at tt, 1.08 V | about 25 s | vout_shift_mv, offset_mv, ratio_error_ppm |
| timing | tt, slow, fast | 237 to 249 s | turn-off, overlap, edges, strobe to sample, delay bias loop |
| rail | tt, slow, fast | 78 to 89 s | phase_margin_deg, iq_ua, offset_mv, vrail_min_v, vrail_idle_v |
| discharge | tt, slow, fast | 2 to 3 s | vout_final_v, t_discharge_us, vmax_stack_v, idiv_ua |
| startup | tt, slow, fast | 2 to 3 s | ibias_ratio |
| stage | none in CI (no row) | about 6 s | kick_ratio, well_forward_v, junction_loss_pct, stage_vmax_v |
| comparator | none in CI (no row) | | resolve time, offset |

The spec group of that run took 3075 s of wall time on 8 cores, over the 30 minute aim.

## Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix. The Design review document keeps the failing cases found in the plan, with the fix and the test that covers each.
