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
