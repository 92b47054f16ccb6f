# Main driver: edge set by a Miller ramp (attempt 1, not taken)

The main driver cp_driver was a tapered inverter chain with rppd resistors at its output, sized so that R times the 12.6 pF lumped load gave a 2 to 4 ns edge. In the drawn core the pumped nodes float until a main PMOS or a receiving NMOS conducts, so the driver sees about 0.3 pF through most of its edge, and the main phases switched in 0.13 to 0.14 ns in the whole circuit (design review, entry C5). A hand-run deck of that driver alone (commit 4f81aa4, described under supply current) gave 0.12 ns into 0.3 pF and 2.70 ns into 12.6 pF at tt.

The first attempt at a driver that sets its own edge (commit 7091bd4, kept in the history by a merge that does not take its change) drives the gates of the output PMOS (PGATE) and NMOS (NGATE) apart, with a 0.25 pF MIM capacitor runs from OUT back to each gate. On a rising edge MNU pulls NGATE to VSS within about 0.3 ns, and PGATE is pulled down by MND, a 4.6u/3u NMOS whose gate is at VRAIL. Once the output PMOS conducts, OUT can only rise as fast as MND discharges CMP, so the ramp rate is the MND current over CMP whatever the load. The falling edge is the mirror image, with MPU turning the PMOS off and the 6.6u/1u PMOS MPD ramping NGATE into CMN. The off-going gate is switched hard before the on-going one reaches its threshold, so the output stage carries little crossover current, and no path conducts at rest.

Without help, each gate would take about 2 ns to travel from its rail to the output device's threshold at the ramp current. A fast start closes most of that gap. MPF pulls PGATE down until PSENSE rises, and PSENSE is charged by MPS, a small PMOS on PGATE that turns on at the same threshold as the output PMOS. NMOS MNF2 and the sensor MNS do the same for NGATE. PSENSE and NSENSE are set by MNR and MPR while the input is in the opposite state, and are left floating during the edge. A 6 fF MIM capacitor on each keeps the coupling from the fast-start devices to about 0.25 V beyond the rails (without it NSENSE rose close to the 1.45 V pair limit at slow).

The attempt's output PMOS is 252u. Into 12.6 pF at slow the full-load ramp needs about 2 mA, for which PGATE sits near 0.25 V, and MND then runs close to triode, which stretches the full-load edge against the light one. With a 126u PMOS the gate sat near 0.19 V and the full-load rise at slow took more than 4 ns.

The ramp reaches its mid-point about 1.5 ns later than the exponential edge of the rppd driver did, so the auxiliary overlap of the timing bench fell below zero at every corner. The attempt makes MN2 of the auxiliary driver 0.15u/6u, which holds the auxiliary fall about 2 ns later and leaves its rise unchanged.

## Figures

The attempt's timing bench also drives two main drivers from PA and PB into 0.3 pF (a 14u x 14u MIM capacitor), and counts their edges in edge_min_ns and edge_max_ns. It prints them as main_light_rise_ns and main_light_fall_ns, and the lowest and highest voltage of one light-load output as main_light_min_v and main_light_max_v. The bench's idd_ua excludes the driver rail. Figures are from the timing bench on commit 7091bd4 (edges 10 to 90% of the rail, ns).

| corner | main rise / fall, 12.6 pF | main rise / fall, 0.3 pF | auxiliary fall / rise | edge_min / edge_max | turn-off | overlap | VRAIL (V) |
|---|---|---|---|---|---|---|---|
| tt | 3.35 / 3.14 | 2.24 / 2.64 | 3.22 / 2.69 | 2.24 / 3.35 | 3.17 to 3.39 | 0.90 | 0.959 |
| slow | 3.97 / 3.93 | 2.46 / 3.23 | 3.93 / 3.39 | 2.44 / 3.97 | 3.31 to 3.56 | 1.62 | 0.932 |
| fast | 3.06 / 2.57 | 2.14 / 2.04 | 2.67 / 2.16 | 2.03 / 3.06 | 2.91 to 3.19 | 0.60 | 0.972 |

Every timing row is met, but the main edges span 2.04 to 3.97 ns and use the whole of the 2 to 4 ns window. The fast light-load fall and the slow full-load rise each lie within 0.04 ns of a limit. Two effects set the spread. The ramp currents come from MND and MPD with their gates at VRAIL, and the PMOS current of MPD moves more between slow and fast than that of the 3u long MND (light-load fall 2.04 ns at fast against 3.23 ns at slow). Under the full load the output gates sit deep in their plateau, MND and MPD lose drain voltage, and the edge stretches by up to 1.5 ns at slow.

Into the light load the output leaves the rails at the start of each edge (main_light_min_v and main_light_max_v): -0.25 V and 1.17 V at tt, -0.30 V and 1.23 V at slow, -0.18 V and 1.09 V at fast. While both output devices are off, the output floats, and the gate that has just turned off still swings about 0.4 V through its Miller capacitor and its own gate-drain capacitance. Into 12.6 pF the excursion is below 30 mV. In the hand-run deck described under supply current, on a 0.95 V rail, MPU and MNU at 4u and 2u in place of 12u and 6u let the two gates overlap briefly and cut the excursion at slow to -0.16 V and 1.02 V, but the fast light-load fall shortened by 0.1 ns, which the timing rows have no room for, and the driver drew 0.3 pC more per period at fast.

## Whole circuit

The regulation bench at tt on commit 7091bd4, with the extracted core, gives main phase edges at the core of 2.27 to 2.29 ns (rise) and 2.70 to 2.71 ns (fall), against 0.13 to 0.14 ns on commit 2be1763 (design review, entry C5). At the 1.0 V supply of the stretch row they are 3.01 to 3.05 ns and 2.81 ns. The per-phase figures are the measures in the run's log, because the bench prints only edge_min_ns and edge_max_ns over all four phases (1.51 and 2.71 ns at 1.2 V, 1.49 and 3.05 ns at 1.0 V). The auxiliary phases still switch in 1.49 to 1.72 ns, since cp_driver_aux still drives through rppd into its floating load. The auxiliary fall passes 90% of the rail 1.82 to 1.85 ns after the main mid-point (0.85 to 0.90 ns at 1.0 V), so at 1.2 V it still starts only after the main rise has passed 90%. The delay added to MN2 of cp_driver_aux is sized for the lumped loads of the timing bench, where the main edge is slower. The same run gives vout_avg_v 4.012 V, ripple_mv 57.6 and idd_ua 134.7 uA.

## Supply current

A hand-run deck of one driver on a 0.97 V rail, with 0.5 ns input edges and one period of 100 ns, gave the charge drawn from the rail per period (pC). The rppd driver was commit 4f81aa4, the Miller driver commit 7091bd4.

| corner | rppd driver, 0.3 pF | Miller driver, 0.3 pF | rppd driver, 12.6 pF | Miller driver, 12.6 pF |
|---|---|---|---|---|
| tt | 0.95 | 3.29 | 12.82 | 15.43 |
| fast | 0.98 | 3.15 | 11.66 | 14.12 |

Each driver draws about 2.3 to 2.6 pC more per period, mostly the two Miller capacitors (about 1 pC) and the wider output gates and ramp devices. At 5 M periods per second for each main driver (worst-case firing) this adds about 25 uA for the pair. In regulation the regulation bench at tt gives idd_ua 134.7 uA on commit 7091bd4 against 115.6 uA on commit 4f81aa4, and 171.4 uA against 147.4 uA at the 1.0 V supply, so the supply current rises by 19 to 24 uA. At fast the regulation bench gave 162.4 uA on commit db3866a (design note on the whole-circuit time step), so about 185 uA can be expected there. The fast corner has not been run with this driver.

## State

The product keeps the rppd driver of commit 4f81aa4, and C5 of the design review stays open (pending item core_driver_edges). The attempt sets the main edge at the core, but it is not taken for four reasons:

- The main edges fill the 2 to 4 ns window, and the fast light-load fall and the slow full-load rise lie within 0.04 ns of a limit, with no room for mismatch or the crossings.
- The supply current rises by 19 uA at tt, and about 185 uA is expected at fast against the 200 uA limit.
- In the whole circuit the auxiliary fall still starts after the main rise has passed 90%, so the overlapped auxiliary edge of the architecture is not restored, and the auxiliary driver still follows its floating load.
- Into the light load the output leaves the rails by up to 0.30 V below ground and 0.23 V above the rail.

The next attempt should take the ramp currents from the bias (NBIAS and PBIAS) so that they track less with the corner, give the auxiliary driver the same ramp with its fall started from the main mid-point at the core, and bound the output's swing while both output devices are off. Each attempt changes every whole-circuit figure, so it needs the tolerance study and the crossings again.
