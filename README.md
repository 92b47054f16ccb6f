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

Figures from the sign-off run of commit 6755860 (`.ci/run` on a clean clone with an empty HOME, 2026-12-25, 70 minutes on 8 cores), called run H below. The pump core is the netlist extracted from its layout (capacitance only), every other block is its schematic with estimated wire loads, and the rise, stress and re-enable benches drive EN and DIS through the co-simulated sequencer. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs), at the supply named where a row sets its own.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| output at the end of the rise bench (function, function_tt) | 3.84 to 4.16 V | 4.013 V | 4.004 V | 4.011 V | met |
| rise time to 3.84 V | at most 12 us | 4.77 us | 5.38 us | 4.56 us | met |
| average output in regulation | 3.84 to 4.16 V | 4.013 V | 4.011 V | 4.011 V | met |
| ripple | at most 150 mV | 57.9 mV | 55.8 mV | 56.2 mV | met |
| supply current in regulation, pump without the sequencer | at most 200 uA | 114.1 uA | | | met |
| divider current in regulation | at most 1 uA | 0.571 uA | 0.417 uA | 0.877 uA | met |
| divider current with DIS held (divider_current_discharge) | at most 1 uA | below 1 nA | below 1 nA | below 1 nA | met |
| unloaded output at 1.08 V, extracted core | at least 4.5 V | 5.61 V | 5.64 V | 5.54 V | met |
| stress at 1.32 V, extracted core and schematic stack | at most 1.45 V | 1.392 V | 1.370 V | 1.390 V | met |
| stress at 1.32 V through a discharge from 4.0 V, the re-enable and the rise to READY (stress_reenable) | at most 1.45 V | 1.406 V | 1.408 V | 1.401 V | met |
| VOUT when READY rises after the re-enable, 1.32 V (reenable_ready) | at least 3.84 V | 3.993 V | 3.990 V | 4.043 V | met |
| EN after the discharge interval to 3.84 V, 1.32 V (reenable_rise) | at most 12 us | 4.02 us | 4.12 us | 4.36 us | met |
| VOUT when EN rises after the discharge interval (reenable_floor) | at most 0.2 V | 1.0 mV | 0.2 mV | 4.4 mV | met |
| DIS to EN with the enable request held (reenable_interval) | at least 20 us | 20.4 us | 20.4 us | 20.4 us | met |
| FB less VOUT/4 at the first strobe after DIS falls (release_fb_error) | -10 to 10 mV | -0.86 mV | -0.43 mV | -0.76 mV | met |
| VOUT at which FIRE first falls after DIS falls, 0.8 V/us ramp (release_trip) | 3.84 to 4.16 V | 3.997 V | 3.968 V | 4.063 V | met |
| output sigma, 30 samples at 1.08 V | at most 40 mV | 7.74 mV in run H, 12.03 mV with the comparator drawn first; 30-sample estimates move with the draw | | | met |
| regulation at a 1.0 V supply (stretch) | 3.84 to 4.16 V | | 4.013 V | | met |
| bias start-up, current against preset | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| rail loop phase margin | at least 45 deg | 56.3 deg | 71.2 deg | 54.5 deg | met |
| discharge, VOUT 20 us after DISCHG | at most 0.2 V | 32 uV | 3 uV | 0.34 mV | met |
| turn-off interval at the driver outputs into the timing bench's lumped load | 1.5 to 6 ns | 3.49 to 3.71 ns | 4.27 to 4.49 ns | 2.99 to 3.27 ns | met |
| auxiliary fall after the main mid-point | at least 0 ns | 1.59 ns | 2.19 ns | 1.13 ns | met |
| main and auxiliary edges at the driver outputs into the lumped load, 10 to 90% | 2 to 4 ns | 2.65 to 3.17 ns | 3.22 to 3.84 ns | 2.06 to 2.61 ns | met |
| both main phases high (rise, unloaded, stress, re-enable) | 0 ns | 0 | 0 | 0 | met |
| sequencer bench and reset test failures | 0 | 0 | | | met |
| sequencer setup and hold slack, slow and fast libraries, 5% derate | at least 0 ns | 59.13 ns, 0.109 ns | | | met |
| sequencer routing and antenna violations | 0 | 0 | | | met |
| sequencer supply current in regulation, typical library, 1.2 V | at most 5 uA | 2.26 uA | | | met |
| model rise time against the transistor rise of the same run (model_rise) | at most 15% | 3.70% | 3.66% | 1.96% | met |
| rise time to 3.84 V, model and transistors in the model bench | | 4.591 and 4.767 us | 5.182 and 5.380 us | 4.474 and 4.563 us | figures |
| regulated average of the model at 1.08 V (model_vout_avg) | 3.84 to 4.16 V | 4.018 V | 4.018 V | 4.015 V | met, fast in a later run |
| model yield of 1000 samples at 1.08 V (model_yield, stretch) | at least 99.5% | 100% | 100% | 100% | met, fast in a later run |

Run H ended in SIGNOFF FAIL for signoff/lunboost.toml on one item: the model bench stopped at fast and 1.08 V, because its enable deck's operating point settled with a slot running and EN low, so model_vout_avg and model_yield had no value there, and the divider fault could not be judged (design note: Model bench: enable deck at fast and 1.08 V). The deck now holds the generator's idle state through its operating point, and `signoff sim signoff/lunboost.toml model --corner slow,fast --at vdd=1.08` on commit 12546be gave 4.018 and 4.015 V with a yield of 100% at both. signoff/cp_core.toml ended in SIGNOFF PASS. The logic fault was caught by sequencer_bench and the circuit fault by edge_min, as before, and the layout fault by LVS.

In the stress bench the largest pair is a stage-4 PMOS at tt, a stage-5 NMOS at slow and the discharge stack at fast. In the re-enable bench it is the discharge stack at every corner, the gate of its bottom device as SOFT rises at the release. The 30 mismatch samples of run H give a comparator offset sigma of 2.04 mV and a divider ratio sigma of 0.16%. The output sigma of 30 samples moves with the draw: 7.74 mV in run H and 12.03 mV with the comparator's devices drawn first (a copy of the mismatch bench of commit cf03509, design note: Divider memory after a discharge). The routed sequencer adds 2.26 uA in regulation (flow bench), which no ngspice run includes, so the IP draws about 116 uA in regulation. The crossings of the ranges are recorded in the design note on crossings, and the solver tolerance study in the design note on the whole-circuit time step; since the stack, the generator's idle clock and the wire loads changed it has been rerun only for the re-enable bench at tt.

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

On a machine with the tools below, `make tt` builds the netlists, the drawn core and the sequencer's co-simulation image and runs the whole pump from enable at the typical corner, printing its figures. `make test` builds everything, the drawn core and the co-simulation image of the sequencer included, runs the measurement tests and then the whole sign-off, and is what CI runs (`.ci/run`). `make layout` draws the pump core in Magic (build/layout/cp_core.mag and cp_core.gds), `make plot` renders it to doc/img/cp_core_layout.png, and `make rule-check` measures the latch-up tie distance and the wide-line spacing on its GDS with the project's own script (layout/rule_check.py). `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (slow process at 1.32 V and 85 C, fast process at 1.08 V and -20 C, and each process corner with the other extreme of the passives), which sweeps/crossings.toml defines, and leaves its logs in build/crossings/. `make tolerance` runs the whole-circuit benches at ten times tighter solver tolerances (sweeps/tolerance.toml). Neither is part of CI. `make model-fault` runs the model's planted divider fault through signoff's fault check on sweeps/model_fault.toml, which holds only the model bench, its 1.08 V row and that fault, so the clean rerun that the check needs stays short. The same fault is also an entry of signoff/lunboost.toml, so CI runs it too.

`make plots` runs the rise, regulation and stress benches with `signoff sim` and writes the datasheet's plots to doc/img/ with doc/plots.py, which needs matplotlib besides numpy. Each bench's run, commit and command are kept in build/plots/, and `make plots-regulation` (or plots-rise, plots-stress) redoes one of them. `make test` records its sign-off run of signoff/lunboost.toml in build/plots/signoff.run, and `make plots-signoff` then draws every plot from that one run's folder, build/signoff/lunboost.

`make sequencer` runs the sequencer's Icarus bench and reset test on the RTL and on its synthesised netlist. `make flow` takes the sequencer through the stock OpenROAD flow in build/flow and prints its slack, violation and power figures. `make cosim` builds the Icarus image that the d_cosim subcircuit of the sequencer loads, and `make cosim-demo` runs the demonstration deck benches/seq_cosim.sp with it.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice, xschem, Magic, netgen, KLayout's Python module (PYTHON_EXE) and the IHP SG13G2 PDK under PDK_ROOT. The sequencer needs Icarus Verilog with ngspice's ivlng library, Yosys, and the OpenROAD flow scripts under FLOW_HOME. `signoff run signoff/cp_core.toml` judges the drawn core: the kit's DRC deck, LVS against schematic/cp_core.sch, extraction, and the core's own unloaded row on the extracted netlist. `signoff run signoff/lunboost.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in signoff/lunboost.limits.toml and to the project's own rows in signoff/lunboost.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, one row each with its reason, and CI prints that list.

Every simulation runs with the ngspice options method=gear, reltol=1e-4, cshunt=1e-16, rshunt=1e12, abstol=1e-9 and vntol=1e-5, and every whole-circuit bench with a 0.25 ns maximum step. Without them the whole-circuit runs stop with "timestep too small". The design note on those stops compares the whole-circuit figures with runs at tighter tolerances (design note: Whole-circuit runs stopped with "timestep too small"). The rise and stress benches, which hold the sequencer as an XSPICE instance, set xtrtol to 7 so that ngspice keeps the default trtol of the other benches (design note: Co-simulation and the time-step control).

## Benches

CPU time per run of each bench, from ngspice's total analysis time in run H (for the model bench, the sum of the cpu_*_s figures that it prints). Up to eight simulations shared the 8 cores.

| bench | runs | CPU time per run | prints |
|---|---|---|---|
| rise | tt, slow, fast | 1631 to 1686 s | rise_us, ready_us, vout_end_v, vrail_min_v, both_high_ns |
| stress | tt, slow, fast at 1.32 V | 1757 to 1833 s | vmax_v, peaks per group and stage, vfwd per stage, both_high_ns, drop_phase_v, dis_phase_v, en_discharge_max_v |
| reenable | tt, slow, fast at 1.32 V | 1308 to 1370 s | interval_us, vout_enable_v, en_discharge_max_v, rise_us, ready_us, vout_ready_v, both_high_ns, and the stress figures |
| regulation | tt, slow, fast, slow at 1.0 V | 557 to 577 s | vout_avg_v, ripple_mv, idd_ua, idiv_ua, main and auxiliary edges at the core |
| unloaded | tt, slow, fast at 1.08 V | 665 to 712 s | vout_v, vout_rise_v, drift_mv, both_high_ns |
| model | tt, slow, fast, and each at 1.08 V | 757 to 1015 s at tt, slow and fast, of which the transistor rise 645 to 767 s; 230 to 250 s at 1.08 V | rise_us, rise_transistor_us, rise_error_pct, vout_avg_v, ripple_mv, yield_pct (1.08 V), fitted pump and loop figures, cpu_s per deck |
| mismatch | 30 samples at tt, 1.08 V | 24 to 27 s | vout_shift_mv, offset_mv, ratio_error_ppm |
| timing | tt, slow, fast | 173 to 179 s | turn-off, overlap, edges, strobe to sample, delay bias loop |
| rail | tt, slow, fast | 67 s | phase_margin_deg, iq_ua, offset_mv, vrail_min_v, vrail_idle_v |
| release | tt, slow, fast | 34 to 39 s | fb_error_mv, trip_vout_v |
| discharge | tt, slow, fast | 2 s | vout_final_v, t_discharge_us, vmax_stack_v, vmax_select_v, idiv_ua, idiv_held_ua |
| startup | tt, slow, fast | 1 to 2 s | ibias_ratio |
| core_unloaded (signoff/cp_core.toml) | tt, slow, fast at 1.08 V | 43 s of wall time for all three | vout_v, vout_rise_v, drift_mv, edges, turn-off, overlap |
| stage | none in CI (no row) | about 6 s | kick_ratio, well_forward_v, junction_loss_pct, stage_vmax_v |
| comparator | none in CI (no row) | about 30 s | resolve time, offset |

The faults reran the timing bench three times (153 to 154 s each) and the model bench at 1.08 V (245 to 253 s each). The simulations of run H took 24,300 s of CPU in all, the spec group 3803 s of wall time on 8 cores and the whole of `.ci/run` 4175 s, against 29,400 s and 5938 s for commit 373c2c6 and against the aims of 15,000 s and 30 minutes, which stay open as ci_time (design note: Whole-circuit CPU time). The rise, stress and re-enable benches drive the pump's EN and DIS through the sequencer, whose synthesised netlist runs in Icarus through d_cosim, with FIRE and IDLE fed back to it (Sequencer document, Whole-circuit use). The re-enable bench starts from a preset idle output at 4.0 V, runs a discharge request, the 20 us interval with the enable request held and the re-enable, and ends once READY has risen and VOUT has reached 3.84 V. The release bench runs the divider, stack, bias and comparator through a discharge and a 0.8 V/us output ramp from a source.

## Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix. The Design review document keeps the failing cases found in the plan, with the fix and the test that covers each.
