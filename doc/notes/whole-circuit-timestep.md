# Whole-circuit runs stopped with "timestep too small"

The first whole-circuit runs (rise, regulation and unloaded benches at tt) used a 1 ns maximum time step and stopped between 0.3 and 1.1 us with "timestep too small". ngspice named either the vdd node, the dis node or the PWell-to-NWell diode of the stage-1 isolation box (xdi1). The failures did not sit on any abrupt event: the last saved points showed only the phase generator's delay ramps moving.

The following were tried on a copy of the unloaded bench, each for 1.5 us:

| change | result |
|---|---|
| isolation boxes removed from the core | stopped at 0.66 us, on vdd |
| comparator replaced by a fixed FIRE | stopped at 0.50 us, on vdd |
| ideal bias currents in place of cp_bias | stopped at 0.51 us, on the diode |
| supply resistance 1 mOhm instead of 1 Ohm | stopped at 0.36 us, on the diode |
| trap integration, or reltol 1e-3, or KLU, or itl4 = 100 | stopped between 0.36 and 1.1 us |
| maximum step 0.5 ns or 0.25 ns (gear or trap) | ran to the end |

The unloaded bench has the core but only its own load. The rise bench with the full load and divider still stopped at 0.25 ns, at 0.633 us on node dis, also with rshunt = 1e12. The same bench run to 2.5 us at tt with the isolation boxes taken out of the core netlist ran through (1.66 V at 2.47 us).

The kit's isolbox element holds six diodes between the isolated PWell and the NWell ring and four between the ring and the substrate. Among them are diodes with emission coefficients of 30 and 100 and large temperature exponents, and diodes with series resistance and high-injection knees. Which of them stops the solver was not found. Each isolation box in cp_core is now a 100 fF capacitor (CJ) between the stage input and the stage output, the junction's capacitance at the stage step, and the ring-to-substrate junction is added to the stage-output wire load (60 fF). The forward path that lets the stage outputs follow VOUT down during discharge is then carried by the transfer devices' own drain junctions, which the stress bench covers. With this core the rise bench ran the same 2.5 us at tt through (1.67 V at 2.47 us).

The whole 16 us of the rise bench still stopped, now later and at random-looking times in regulation: at 11.4 us on node vdd with the first phase generator, and at 6.2 us on the internal flow of a divider unit (xr4[5], an rhigh r3_cmc instance) with the leaner one. The stress bench stopped at 8.4 us and the regulation bench at 1.0 V at 4.7 us, both on vdd. Each stop cut the step down to 3e-22 s, so Newton failed even where every capacitor pins its node, which pointed first at nodes without capacitance (the r3_cmc internal and thermal nodes, the series nodes of the stacks inside the standard cells).

Four ngspice options, set for every simulation in the sign-off configuration, carry most runs:

| option | what it does | what it fixed |
|---|---|---|
| cshunt = 1e-17 | 10 aF from every node to ground (383 capacitors in the rise bench) | the rise and stress benches at tt ran their 16 and 20 us |
| rshunt = 1e12 | 1 TOhm from every node to ground, 4 pA at the output | the operating point at slow, which ended in NaN on every node before the first time step (rise and stress benches) |
| abstol = 1e-9, vntol = 1e-5 | current tolerance of 1 nA and voltage tolerance of 10 uV, against 1 pA and 1 uV by default | the stop of the regulation bench at fast at 1.056 us, 5.6 ns after a falling CLK edge |

The rise and stress benches at fast still stop with these options, at 2.756 and 0.856 us, again 5.6 ns after a falling CLK edge, when the first delay of the phase generator ends, and the stress bench at slow stops at 2.400 us. The stops at fast fell at the same instant whatever the time step control (reltol 1e-3, itl4 = 100). Their root cause was not found, and those two figures stay unmeasured on the pending list. Trap integration, an abstol of 1e-8 and a gmin of 1e-10 each ran the stress bench at fast past its stop (to 1.2 us), and a gmin of 1e-10 did not carry the rise bench at fast past 2.156 us. A whole sign-off run with trap integration was made and stopped early. It passed the fast stops, but it stopped in 3 of the 30 mismatch samples, 0.4 ns into a strobe while FB sat near the trip point, and its rise bench at slow ended at 3.15 V, against 3.99 V with gear (the same deck run by hand with cshunt and rshunt). It also showed the unloaded output at tt and fast falling from its 4.0 V preset, which had not been run with gear at that time. Gear was kept, because a method that changes a figure by that much is not trusted without a time step study, which was not run. Replacing every r3_cmc resistor by an ideal one did not remove the NaN at slow. The smallest currents that the benches judge are the divider current (0.4 to 0.9 uA) and the supply current, and 1 nA is under 0.3% of the smaller of them. The effect of the options on the figures was not run separately. Every whole-circuit bench keeps the 0.25 ns maximum step.

## After the branch-select fix

With the branch select fixed (design note: Unloaded output falls at tt and fast) the stops remained with the same options: the rise bench at fast stopped at 0.956 us and the stress bench at 1.32 V at 0.861 us (fast) and 4.400 us (slow), all on node vdd. The rise bench at fast was rerun to its stop with every node saved. Every logic and phase state was legal at the stop (GA high, GB low, TOG high, PA high, DA at 0.998 V, the first fired slot closing), and the stop fell 5.8 ns after the CLK edge, as the detector of the first delay half crossed mid-rail and C1 began to fall. The three delay halves alone, with the same corner and options, ran 10 us without a stop. The same whole deck ran past the stop with gmin = 1e-10, with the default abstol and vntol, and with ideal resistors in the delay halves. With the default abstol and vntol the full rise and stress runs at fast stopped at the same event one slot later (1.956 and 1.256 us), and a 0.5 ns maximum step stopped the rise bench at tt at 1.607 us, 6.7 ns after a CLK edge.

The RC delay halves were then replaced by current-starved cells (R16), and the rail holds VREF through idle (R14). The stops did not go away. The rise bench at tt stopped at 3.008 us, again as the first delay's output C1 switched, 7.6 ns after a CLK edge, and the stress bench at fast at 13.000 us, 0.3 ns after the re-enable. In the rise bench at tt, a copy run from 2.9 us to 3.02 us passed the stop with any one of gmin = 1e-10, cshunt = 1e-16, rshunt = 1e10 or the default abstol and vntol. At the stop, four internal nodes of stacked gates that are off (ga_mn, gb_mp and half_sn in the phase generator, an internal node of the comparator's output latch) sat 0.10 to 0.15 V outside the rails, held only by their junctions.

The stop is a Newton failure at one time point that any small change of the solver's path avoids, and no circuit state at the stops was illegal. The project options now add 0.1 fF (cshunt = 1e-16) from every node to ground, less than any wire in the layout, in place of 10 aF.

## Tolerance study

Each whole-circuit figure was compared at the project's options (method=gear reltol=1e-4 cshunt=1e-16 rshunt=1e12 abstol=1e-9 vntol=1e-5) and at tighter ones (reltol=1e-5 with the default abstol and vntol, same cshunt and rshunt). The project-option figures are those of the sign-off run named in the README.

The tighter runs were started for the rise bench at tt, slow and fast and the stress bench at tt. None gave a figure. The rise bench at slow failed its operating point at these tolerances, and the other three had not finished after the sign-off tool's 60 minute limit (about three times the CPU time at the project's options). The comparison is therefore not made yet and stands on the pending list.

In the sign-off run of commit d138a82 the rise bench at tt stopped at 2.808 us, once more as the first delay's output switched, while the rise at slow and fast, the stress bench at every corner and every other whole-circuit bench ran to their ends. A copy of that rise deck at tt with gmin = 1e-10 ran to its end (4.013 V, rise 4.77 us, against 4.013 V and 5.37 us for the hand-run rise at tt with cshunt = 1e-17 before the last core change), but the same option stopped the rise at slow at 8.85 us. No option tried so far carries every bench, so the project options stay as they are, and the rise at tt is listed as not measured in that run.

## The stop of the rise at tt, examined

The rise deck of the sign-off run at tt, run by hand with every node saved, stopped at the same instant (2.80767 us, trouble node vdd), so the stop is repeatable for one netlist and one set of options. The time step had been cut by the truncation error from 0.25 ns to 0.16 and 0.11 ns on the edge of C1R, and the next point failed to converge at every step down to 3e-22 s. The last accepted point showed every logic state legal: FIRE high, GA low, GB high, the comparator latch resolved and STROBE about to fall as SX rose. C1R and C1 were rising at 1.8 V/ns, while C1B and MWIN0, driven only through the level shifter's weak PMOS and the pass-gate XOR, sat 40 and 22 mV above VDD. No device showed a negative or undefined capacitance at that point (ngspice `show` of every MOS).

The same deck with the KLU solver stopped at 2.60767 us, exactly two clock periods earlier and at the same point of the same edge. A relative pivot threshold of 1e-2, a cshunt of 1e-15 and, oddly, `set ngdebug` each carried the deck past 2.81 us. The stop is therefore one event, the first delay output rising through the level shifter into the pass-gate XOR, whose Newton iteration fails now and then. Which instance of that event fails depends on the solver's path.

The phase generator had estimated wire loads on 15 of its 133 nets, and the comparator lacked them on nine nets, among them the stack and latch nodes found outside the rails at earlier stops. Every net now carries one (1 fF a local net, 0.5 fF a stack node, 5 fF a net that leaves the block). The turn-off interval moved from 2.76 to 4.10 ns to 2.99 to 4.49 ns (timing bench, tt, slow and fast), and every timing row is still met.

With those wire loads the rise bench (now 13 us) ran to its end at tt, slow and fast, on the schematic core: 4.014, 4.000 and 4.013 V at the end, rise 4.77, 5.42 and 4.57 us, lowest VRAIL 0.951, 0.939 and 0.961 V, and no time with both main phases high. Each took about 1570 s of CPU with seven other simulations on the eight cores.

## Tolerance study at tighter options

sweeps/tolerance.toml runs the whole-circuit benches with every tolerance ten times tighter than the project's (reltol 1e-5, abstol 1e-10, vntol 1e-6, the same cshunt and rshunt), `make tolerance` runs them all. The table compares the figures of the same netlist (schematic core with the wire loads above) at both sets of options. A difference counts as a fault when it passes a tenth of the row's margin.

| bench, corner | figure | project options | tighter | tenth of the margin |
|---|---|---|---|---|
| rise, tt | vout_end_v | 4.0143 V | 4.0141 V | 14.6 mV |
| rise, tt | rise_us | 4.7696 us | 4.7696 us | 0.72 us |
| rise, tt | vrail_min_v | 0.9513 V | 0.9513 V | no row |
| rise, fast | vout_end_v | 4.0126 V | 4.0126 V | 14.7 mV |
| rise, fast | rise_us | 4.5653 us | 4.5653 us | 0.74 us |
| rise, fast | vrail_min_v | 0.9612 V | 0.9612 V | no row |
| regulation, tt (extracted core) | vout_avg_v | 4.0130 V | 4.0130 V | 14.7 mV |
| regulation, tt (extracted core) | ripple_mv | 57.995 mV | 58.007 mV | 9.2 mV |
| regulation, tt (extracted core) | idd_ua | 115.56 uA | 115.54 uA | 8.4 uA |
| regulation, tt (extracted core) | idiv_ua | 0.57138 uA | 0.57127 uA | 0.043 uA |
| regulation, tt at 1.0 V (extracted core) | vout_avg_v | 4.0116 V | 4.0116 V | 14.8 mV |
| unloaded, tt at 1.08 V (extracted core) | vout_v | 5.6080 V | 5.6081 V | 0.111 V |

The tighter rise at tt took 3127 s of CPU, twice the project's. At slow the tighter options failed the operating point before the first time step: gmin stepping and source stepping both failed and every node ended in NaN, with vdd named as the trouble node, the same signature as the stops in transient. The slow corner therefore has no tighter figure, and the regulation and unloaded benches at tt are the only others compared so far (both sets on the circuit of commit d494af7, with the extracted core). No compared figure moved by more than 0.2% of its row's margin, far below the tenth that would count as a fault. The stress bench and the slow and fast corners of regulation and unloaded have not been run at the tighter options. The tolerance study stays on the pending list for them.

## Tolerance study on the circuit with the drawn core and the sequencer

The study was repeated on the circuit of commit db3866a (the comparator and phase generator wire loads, the READY latch preset and the clock-gated sequencer), with the same two sets of options. The project's figures of regulation come from `signoff sim` of commit 2be1763, and those of unloaded and stress from the sign-off run of commit 521d0eb, whose analog netlists are the same.

| bench, corner | figure | project options | tighter | tenth of the margin |
|---|---|---|---|---|
| regulation, slow | vout_avg_v | 4.01219 V | 4.01215 V | 14.8 mV |
| regulation, slow | ripple_mv | 55.973 mV | 55.978 mV | 9.4 mV |
| regulation, slow | idd_ua | 101.03 uA | 101.03 uA | 9.9 uA |
| regulation, slow | idiv_ua | 0.41744 uA | 0.41716 uA | 0.058 uA |
| regulation, slow at 1.0 V | vout_avg_v | 4.01334 V | 4.01336 V | 14.7 mV |
| regulation, fast | vout_avg_v | 4.01051 V | 4.01050 V | 14.9 mV |
| regulation, fast | ripple_mv | 55.674 mV | 55.667 mV | 9.4 mV |
| regulation, fast | idd_ua | 162.44 uA | 162.35 uA | 3.8 uA |
| regulation, fast | idiv_ua | 0.87670 uA | 0.87659 uA | 0.012 uA |
| regulation, fast at 1.0 V | vout_avg_v | 4.00778 V | 4.00782 V | 14.8 mV |
| regulation, slow and fast | edge_min_ns, edge_max_ns | 0.144 and 1.836 ns, 0.127 and 1.379 ns | 0.144 and 1.852 ns, 0.127 and 1.389 ns | no row |
| unloaded, slow at 1.08 V (extracted core) | vout_v | 5.6158 V | 5.6159 V | 0.112 V |
| unloaded, fast at 1.08 V (extracted core) | vout_v | 5.5310 V | 5.5311 V | 0.103 V |
| stress, tt at 1.32 V | vmax_v | 1.3890 V | 1.3895 V | 6.1 mV |
| stress, tt at 1.32 V | vmax_nmos_v | 1.3789 V | 1.3781 V | 7.1 mV |
| stress, tt at 1.32 V | vmax_stack_v | 1.3535 V | 1.3535 V | 9.7 mV |

The operating point of the rise bench at slow still fails at the tighter options (gmin stepping, source stepping and the transient operating point, every node NaN), while the preset operating point of the regulation bench at slow now converges there. The rise at slow therefore still has no tighter figure. The stress sequence at tt took 5152 s of CPU at the tighter options, and it has not been run at slow and fast. The largest difference so far is 0.8 mV on the NMOS stress peak, about a tenth of the tenth that would count as a fault.

## With the sequencer

The rise and stress benches at tt now drive EN and DIS through the co-simulated sequencer, with xtrtol at 7 (design note: Co-simulation and the time-step control). With `signoff sim` the rise at tt (commit 2b5219e) and the stress sequence at tt and 1.32 V (commit 5a28de9) both ran to their ends, and the phase generator's first delay output switched without a stop. Only these two runs were made, so they do not show that the stop is gone.

## Larger maximum step

To shorten CI, the regulation bench at tt was run with a 2 ns maximum step in place of the 0.25 ns that the print step sets (`tran 0.25n 5u 0 2n`, commit 2be1763). It stopped with "timestep too small" at 3.51 us on vdd, after 20768 accepted and 9015 rejected points, so the 0.25 ns step stays and CI time stays open.

## Tolerance study completed for the stress sequence and the rise at slow

The stress sequence at slow and fast was run with `signoff sim sweeps/tolerance.toml stress` on commit 5e0dd84, whose analog netlists are those of the sign-off run of commit 521d0eb that gives the project-option figures. The rise at slow cannot start at the tighter options, because every operating-point method ends in NaN there. It converges with reltol 1e-5 alone and with abstol 1e-10 and vntol 1e-6 alone, and fails only with all three, even from a .nodeset of the converged solution. Its tighter run was therefore made by hand: the state at the first time point of a run at reltol 1e-5 (project abstol and vntol) was written as .ic lines for every node, and the deck at the full tighter options ran from it with uic. The first state is thus an operating point to reltol 1e-5, and every step after it is at the tighter options.

| bench, corner | figure | project options | tighter | tenth of the margin |
|---|---|---|---|---|
| rise, slow | vout_end_v | 3.99950 V | 4.00105 V | 16.0 mV |
| rise, slow | rise_us | 5.42054 us | 5.42064 us | 0.66 us |
| rise, slow | ready_us, vrail_min_v | 5.90003 us, 0.93685 V | 5.90001 us, 0.93687 V | no row |
| stress, slow at 1.32 V | vmax_v | 1.3730 V | 1.3726 V | 7.7 mV |
| stress, slow at 1.32 V | vmax_nmos_v | 1.3730 V | 1.3726 V | 7.7 mV |
| stress, slow at 1.32 V | vmax_pmos_v, vmax_aux_v | 1.3298 V | 1.3298 V | 12.0 mV |
| stress, slow at 1.32 V | vmax_stack_v | 1.3602 V | 1.3648 V | 9.0 mV |
| stress, fast at 1.32 V | vmax_v, vmax_stack_v | 1.3566 V | 1.3565 V | 9.3 mV |
| stress, fast at 1.32 V | vmax_nmos_v | 1.2707 V | 1.2701 V | 17.9 mV |
| stress, fast at 1.32 V | vmax_pmos_v, vmax_aux_v | 1.3138 V | 1.3148 V | 13.6 mV |

The largest difference is the discharge stack's peak at slow, 4.6 mV, about half the tenth of its margin, so no compared figure counts as a fault. The tighter runs took 3010 s (rise, slow), 4240 s (stress, slow) and 3857 s (stress, fast) of CPU, against 2196, 2520 and 2431 s at the project's options.

## Re-enable bench after the new discharge stack

The re-enable bench, which now runs on to READY, was run at tt and 1.32 V with sweeps/tolerance.toml on commit 77d713d and compared with the sign-off run of commit 6755860, which has the same circuit.

| bench, corner | figure | project options | tighter | tenth of the margin |
|---|---|---|---|---|
| reenable, tt at 1.32 V | vmax_v, vmax_stack_v | 1.4064 V | 1.4083 V | 4.4 mV |
| reenable, tt at 1.32 V | vout_ready_v | 3.9928 V | 3.9928 V | 15.3 mV |
| reenable, tt at 1.32 V | rise_us | 4.0175 us | 4.0176 us | 0.80 us |
| reenable, tt at 1.32 V | vout_enable_v | 0.97 mV | 0.97 mV | 19.9 mV |

The stack's peak moved by 1.9 mV, under half the tenth of its margin. The study has not been rerun at slow and fast, nor for the other whole-circuit benches since the discharge stack, the generator's idle clock gate and the driver-to-core wire loads changed.
