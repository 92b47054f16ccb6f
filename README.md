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

RESULTS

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

On a machine with the tools below, `make tt` builds the netlists and runs the whole pump from enable at the typical corner, printing its figures. `make test` builds everything, runs the measurement tests and then the whole sign-off, and is what CI runs (`.ci/run`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice, xschem and the IHP SG13G2 PDK under PDK_ROOT (Magic, netgen and KLayout follow with the drawn core). `signoff run signoff/lunboost.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in signoff/lunboost.limits.toml and to the project's own rows in signoff/lunboost.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, one row each with its reason, and CI prints that list.

Every simulation runs with the ngspice options method=gear, reltol=1e-4, cshunt=1e-17, rshunt=1e12, abstol=1e-9 and vntol=1e-5, and every whole-circuit bench with a 0.25 ns maximum step. Without them the whole-circuit runs stop with "timestep too small" (design note: Whole-circuit runs stopped with "timestep too small").

## Benches

BENCHES

## Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix. The Design review document keeps the failing cases found in the plan, with the fix and the test that covers each.
