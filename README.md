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

Figures from the sign-off run of commit 2afe8c3 (`.ci/run` on a clean clone with an empty HOME, 2026-12-25, 134 minutes on 8 cores). The pump core is the netlist extracted from its layout (capacitance only), every other block is its schematic with estimated wire loads, and the rise, stress and re-enable benches drive EN and DIS through the co-simulated sequencer. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs), at the supply named where a row sets its own.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| output at the end of the rise bench (function, function_tt) | 3.84 to 4.16 V | 4.012 V | 3.999 V | 4.011 V | met |
| rise time to 3.84 V | at most 12 us | 4.77 us | 5.42 us | 4.56 us | met |
| average output in regulation | 3.84 to 4.16 V | 4.013 V | 4.012 V | 4.011 V | met |
| ripple | at most 150 mV | 58.0 mV | 56.0 mV | 55.7 mV | met |
| supply current in regulation, pump without the sequencer | at most 200 uA | 115.6 uA | | | met |
| divider current in regulation | at most 1 uA | 0.571 uA | 0.417 uA | 0.877 uA | met |
| unloaded output at 1.08 V, extracted core | at least 4.5 V | 5.61 V | 5.62 V | 5.53 V | met |
| stress at 1.32 V, extracted core and schematic stack | at most 1.45 V | 1.389 V | 1.373 V | 1.357 V | met |
| stress at 1.32 V through a discharge from 4.0 V and the re-enable after its interval (stress_reenable) | at most 1.45 V | 1.400 V | 1.406 V | 1.394 V | met |
| VOUT when EN rises after the discharge interval (reenable_floor) | at most 0.2 V | 4.6 mV | 3.3 mV | 10.1 mV | met |
| DIS to EN with the enable request held (reenable_interval) | at least 20 us | 20.4 us | 20.4 us | 20.4 us | met |
| output sigma, 30 samples at 1.08 V | at most 40 mV | 10.3 mV | | | met |
| regulation at a 1.0 V supply (stretch) | 3.84 to 4.16 V | | 4.013 V | | met |
| bias start-up, current against preset | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| rail loop phase margin | at least 45 deg | 56.3 deg | 71.2 deg | 54.5 deg | met |
| discharge, VOUT 20 us after DISCHG | at most 0.2 V | 6.7 mV | 49.6 mV | 9.4 mV | met |
| turn-off interval | 1.5 to 6 ns | 3.49 to 3.71 ns | 4.26 to 4.49 ns | 2.99 to 3.27 ns | met |
| auxiliary fall after the main mid-point | at least 0 ns | 1.59 ns | 2.19 ns | 1.13 ns | met |
| main and auxiliary edges, 10 to 90% | 2 to 4 ns | 2.65 to 3.17 ns | 3.22 to 3.84 ns | 2.06 to 2.61 ns | met |
| both main phases high (rise, unloaded, stress, re-enable) | 0 ns | 0 | 0 | 0 | met |
| sequencer bench and reset test failures | 0 | 0 | | | met |
| sequencer setup and hold slack, slow and fast libraries, 5% derate | at least 0 ns | 59.13 ns, 0.109 ns | | | met |
| sequencer routing and antenna violations | 0 | 0 | | | met |
| sequencer supply current in regulation, typical library, 1.2 V (flow bench, commit 316fb2a) | at most 5 uA | 2.26 uA | | | met |
| model rise time against the transistor rise of the same run (model_rise) | at most 15% | 3.44% | 3.92% | 1.83% | met |
| rise time to 3.84 V, model and transistors in the model bench | | 4.604 and 4.767 us | 5.208 and 5.421 us | 4.480 and 4.564 us | figures |
| regulated average of the model at 1.08 V (model_vout_avg) | 3.84 to 4.16 V | 4.017 V | 4.019 V | 4.013 V | met |
| ripple of the model at 1.08 V | | 63.5 mV | 60.8 mV | 47.9 mV | figure |
| model yield of 1000 samples at 1.08 V (model_yield, stretch) | at least 99.5% | 100% | 100% | 100% | met |

The run ended in SIGNOFF PASS for both configurations, with every row met. Its figures are those of the sign-off run of commit 521d0eb to the printed digits, and the re-enable bench is new. The planted faults were all caught: the logic fault by sequencer_bench (352 failures), the circuit fault by edge_min (0.59 ns at fast), the divider fault by model_vout_avg (4.212 to 4.218 V at 1.08 V) and the layout fault by LVS in `signoff run signoff/cp_core.toml`, which also found no violation of the kit's DRC deck, an LVS match, and the unloaded output of the extracted core alone at 5.67, 5.73 and 5.58 V at tt, slow and fast (document: Pump core layout). The machine ran about 1.5 times slower than in run 521d0eb (stress bench 3173 to 3235 s of CPU against 2110 to 2200 s), and the re-enable runs took up to 58 minutes against their 60 minute time-out, so commit 34ae097 doubles every time-out of signoff/lunboost.toml (patience = 2). The items of signoff/pending are the project's own and stay open.

In the stress bench the largest pair is a stage-4 PMOS at tt (1.389 V), a stage-5 NMOS at slow and the discharge stack at fast. In the re-enable bench it is the discharge stack at every corner (1.394 to 1.406 V), as it turns on from 4.0 V with the pump idle. The well junctions of the core reach 0.90 to 1.02 V forward in the power-up and rise (vfwd_v), a figure that the stage bench with the kit's isolation box quantifies (design note: Pump core: well junctions). The 30 mismatch samples give a comparator offset sigma of 1.95 mV and a divider ratio sigma of 0.16% (1557 ppm). The routed sequencer adds 2.26 uA in regulation at the typical library and 1.2 V (flow bench, commit 316fb2a, activity from a gate-level simulation of the routed netlist), which no ngspice run includes, so the IP draws about 118 uA in regulation. The crossings of the ranges are recorded in the design note on crossings, and the solver tolerance study in the design note on the whole-circuit time step.

## Blocks

| block | cell | source |
|---|---|---|
| four-phase generator | cp_phasegen | schematic/cp_phasegen.sch |
| bias reference | cp_bias | schematic/cp_bias.sch |
| driver rail | cp_rail | schematic/cp_rail.sch |
| main and auxiliary clock drivers | cp_driver, cp_driver_aux | schematic/cp_driver.sch, schematic/cp_driver_aux.sch |
| pump core | cp_core | schematic/cp_core.sch, drawn by layout/cp_core.tcl |
| divider | cp_divider | schematic/cp_divider.sch |
| comparator | cp_comparator | schematic/cp_comparator.sch |
| discharge stack | cp_discharge | schematic/cp_discharge.sch |
| pump (phase generator, rail, drivers, core) | cp_pump | spice/cp_pump.spice |
| analog top level | lunboost_analog | spice/lunboost_analog.spice |
| enable, ready and discharge sequencer | lunboost_seq | rtl/lunboost_seq.sv (SystemVerilog), spice/lunboost_seq_cosim.spice for ngspice |

`make` builds every netlist from the xschem sheets into build/xschem/.

The sequencer and its use in ngspice are described in the Sequencer document, the IP as a whole in the Datasheet document, and the Python model of ripple, rise time and regulation error (model/lunboost.py) and its bench (model/bench.py) in the Lunboost behavioural model document.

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

On a machine with the tools below, `make tt` builds the netlists and the sequencer's co-simulation image and runs the whole pump from enable at the typical corner, printing its figures. `make test` builds everything, the drawn core and the co-simulation image of the sequencer included, runs the measurement tests and then the whole sign-off, and is what CI runs (`.ci/run`). `make layout` draws the pump core in Magic (build/layout/cp_core.mag and cp_core.gds), `make plot` renders it to doc/img/cp_core_layout.png, and `make rule-check` measures the latch-up tie distance and the wide-line spacing on its GDS with the project's own script (layout/rule_check.py). `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (slow process at 1.32 V and 85 C, fast process at 1.08 V and -20 C, and each process corner with the other extreme of the passives), which sweeps/crossings.toml defines, and leaves its logs in build/crossings/. `make tolerance` runs the whole-circuit benches at ten times tighter solver tolerances (sweeps/tolerance.toml). Neither is part of CI. `make model-fault` runs the model's planted divider fault through signoff's fault check on sweeps/model_fault.toml, which holds only the model bench, its 1.08 V row and that fault, so the clean rerun that the check needs stays short. The same fault is also an entry of signoff/lunboost.toml, so CI runs it too.

`make plots` runs the rise, regulation and stress benches with `signoff sim` and writes the datasheet's plots to doc/img/ with doc/plots.py, which needs matplotlib besides numpy. Each bench's run, commit and command are kept in build/plots/, and `make plots-regulation` (or plots-rise, plots-stress) redoes one of them.

`make sequencer` runs the sequencer's Icarus bench and reset test on the RTL and on its synthesised netlist. `make flow` takes the sequencer through the stock OpenROAD flow in build/flow and prints its slack, violation and power figures. `make cosim` builds the Icarus image that the d_cosim subcircuit of the sequencer loads, and `make cosim-demo` runs the demonstration deck benches/seq_cosim.sp with it.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice, xschem, Magic, netgen, KLayout's Python module (PYTHON_EXE) and the IHP SG13G2 PDK under PDK_ROOT. The sequencer needs Icarus Verilog with ngspice's ivlng library, Yosys, and the OpenROAD flow scripts under FLOW_HOME. `signoff run signoff/cp_core.toml` judges the drawn core: the kit's DRC deck, LVS against schematic/cp_core.sch, extraction, and the core's own unloaded row on the extracted netlist. `signoff run signoff/lunboost.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in signoff/lunboost.limits.toml and to the project's own rows in signoff/lunboost.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, one row each with its reason, and CI prints that list.

Every simulation runs with the ngspice options method=gear, reltol=1e-4, cshunt=1e-16, rshunt=1e12, abstol=1e-9 and vntol=1e-5, and every whole-circuit bench with a 0.25 ns maximum step. Without them the whole-circuit runs stop with "timestep too small". The design note on those stops compares the whole-circuit figures with runs at tighter tolerances (design note: Whole-circuit runs stopped with "timestep too small"). The rise and stress benches, which hold the sequencer as an XSPICE instance, set xtrtol to 7 so that ngspice keeps the default trtol of the other benches (design note: Co-simulation and the time-step control).

## Benches

CPU time per run of each bench, from ngspice's total analysis time in the sign-off run of commit 2afe8c3. Up to eleven simulations shared the 8 cores during that run, and the machine ran about 1.5 times slower than in earlier runs.

| bench | runs | CPU time per run | prints |
|---|---|---|---|
| rise | tt, slow, fast | 2154 to 2333 s | rise_us, ready_us, vout_end_v, vrail_min_v, both_high_ns |
| regulation | tt, slow, fast, slow at 1.0 V | 608 to 816 s | vout_avg_v, ripple_mv, idd_ua, idiv_ua, main and auxiliary edges at the core |
| unloaded | tt, slow, fast at 1.08 V | 837 to 963 s | vout_v, vout_rise_v, drift_mv, both_high_ns |
| stress | tt, slow, fast at 1.32 V | 3173 to 3235 s | vmax_v, peaks per group and stage, vfwd per stage, both_high_ns, drop_phase_v, dis_phase_v, en_discharge_max_v |
| reenable | tt, slow, fast at 1.32 V | 3358 to 3466 s | interval_us, vout_enable_v, en_discharge_max_v, both_high_ns, and the stress figures |
| mismatch | 30 samples at tt, 1.08 V | 21 to 34 s | vout_shift_mv, offset_mv, ratio_error_ppm |
| timing | tt, slow, fast | 201 to 238 s | turn-off, overlap, edges, strobe to sample, delay bias loop |
| rail | tt, slow, fast | 71 to 78 s | phase_margin_deg, iq_ua, offset_mv, vrail_min_v, vrail_idle_v |
| discharge | tt, slow, fast | 3 s | vout_final_v, t_discharge_us, vmax_stack_v, idiv_ua |
| startup | tt, slow, fast | 2 s | ibias_ratio |
| core_unloaded (signoff/cp_core.toml) | tt, slow, fast at 1.08 V | 47 to 51 s (run of a3c27d3) | vout_v, vout_rise_v, drift_mv, edges, turn-off, overlap |
| stage | none in CI (no row) | about 6 s | kick_ratio, well_forward_v, junction_loss_pct, stage_vmax_v |
| comparator | none in CI (no row) | | resolve time, offset |
| model | tt, slow, fast, and each at 1.08 V | 2425, 3453 and 2400 s at tt, slow and fast (sum of the cpu_*_s figures it prints), of which the transistor rise 861, 1137 and 862 s; 1005, 1356 and 1107 s at 1.08 V | rise_us, rise_transistor_us, rise_error_pct, vout_avg_v, ripple_mv, yield_pct (1.08 V), fitted pump and loop figures, cpu_s per deck |

The spec group of that run took 7052 s of wall time on 8 cores and the whole of `.ci/run` 8061 s, against the 30 minute aim (design note: Whole-circuit CPU time). The rise, stress and re-enable benches drive the pump's EN and DIS through the sequencer, whose synthesised netlist runs in Icarus through d_cosim, with FIRE and IDLE fed back to it (Sequencer document, Whole-circuit use).

## Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix. The Design review document keeps the failing cases found in the plan, with the fix and the test that covers each.
