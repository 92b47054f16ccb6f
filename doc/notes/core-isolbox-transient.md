# Pump core: kit isolbox in whole-circuit transients

The kit's isolbox element was tried again in place of the 100 fF capacitor of each stage, with the project's solver options and the 0.25 ns step. The stage bench, which holds the stage input and output on 10 nF, ran with it at every corner. The whole circuit did not.

| deck | core | result |
|---|---|---|
| rise bench, tt | isolbox in every stage | stopped at 0.616 us, "timestep too small" on node dis |
| stress bench, tt, 1.32 V | isolbox in every stage | stopped at 0.389 us, on dis |
| stress bench, tt, 1.32 V, to 1.5 us by hand | 100 fF capacitors | ran to the end |

To find the element that stops the run, the stress deck at tt and 1.32 V was run by hand to 1.5 us with scratch copies of the isolbox subcircuit (diagnosis only, not kit elements):

| isolbox copy | result |
|---|---|
| unchanged | stopped at 0.389 us, on dis |
| PWell-to-ring half only (dpwdnw), 20 fF for the ring | stopped at 0.758 us, on dis |
| ring-to-substrate half only (ddnwpsub), 100 fF kept | stopped at 0.758 us, on vdd |
| series resistances removed | operating point failed on the PWell-to-ring area diode |
| the three reverse-leakage diodes (emission coefficients 100 and 30) removed | stopped at 0.389 us, on dis |
| capacitance diodes only | stopped at 0.388 us, on dis |
| forward diodes only, no capacitance diodes | ran to the end |
| PWell-to-ring capacitance diode only | stopped at 0.384 us, on dis |
| ring-to-substrate capacitance diodes only | stopped at 0.758 us, on a pumped node of stage 3 |
| PWell-to-ring capacitance diode with grading coefficients of 0.01 | stopped at 0.433 us, on dis |

The stops come from the junction capacitance of the isolbox's level-1 diodes, and not from its nonlinearity, since an almost linear diode capacitance stops the run as well, while a capacitor element of the same size does not. The solver mechanism was not found. cp_core therefore keeps fixed capacitors for the isolation box. The ring now sits on the stage input (design note "Pump core: well junctions"), so the PWell-to-ring junction is at zero bias and only the ring-to-substrate junction is left, as a 20 fF capacitor (CR) on the stage input. The stage bench keeps the full isolbox.
