# Pump core: auxiliary kick

The auxiliary capacitor Cs couples the falling auxiliary phase onto the auxiliary node cA, which turns the main PMOS on. The kick ratio is the fall of cA across the auxiliary edge divided by the fall of the phase at the Cs bottom plate. It counts the main PMOS gate as it enters inversion at the end of the edge, the drain junction of mc and the 5 fF of wire, and the gate-to-drain coupling of a giving node that starts to fall during the edge. The specification's range is 0.75 to 0.85 of the 1.0 V rail at every corner.

The first estimate put the kick at 0.62 for Cs of 6u x 6u (54 fF), from the whole 28 fF of main PMOS gate. The stage bench measures the kick directly on one stage of cp_core, and shows that the gate carries its full capacitance only for the last part of the edge, so the ratio is higher than that estimate but still short of 0.75 at tt and fast in regulation.

| Cs | corner | at enable (no step) | rise (0.2 V step) | regulation (last stage, 4.0 V) |
|---|---|---|---|---|
| 6u x 6u, 54 fF | tt | 0.764 | 0.757 | 0.739 |
| 6u x 6u, 54 fF | slow | 0.775 | 0.771 | 0.759 |
| 6u x 6u, 54 fF | fast | 0.750 | 0.740 | 0.718 |
| 7u x 7u, 73.5 fF | tt | 0.811 | 0.806 | 0.792 |
| 7u x 7u, 73.5 fF | slow | 0.822 | 0.818 | 0.809 |
| 7u x 7u, 73.5 fF | fast | 0.799 | 0.791 | 0.773 |

Both branches agree to within 0.0001. Cs is now 7u x 7u in both branches of every stage. With it the stage bench also gives 0.794 (regulation) to 0.811 at tt and 1.32 V, 0.811 to 0.822 at slow and 1.32 V, 0.809 to 0.822 for slow process at 1.32 V and 85 C, and 0.772 to 0.797 for fast process at 1.08 V and -20 C (the last two from copies of the slow and fast decks with the temperature changed). After the kick the main PMOS gate sits 0.74 to 0.79 V below the stage output at every corner (gate_drive_a), because the rising giving node lifts cA by about 0.08 V above the stage output before the auxiliary edge.

The larger kick adds to the gate-to-drain voltage of the main PMOS while its node is high. In the stage bench the largest terminal pair of any stage device is 0.99 V at every corner and crossing, at 1.32 V included (stage_vmax_v, regulation case).

Each auxiliary driver now carries five caps of 73.5 fF instead of 54 fF, about 0.1 pF more than the 0.5 pF that cp_driver_aux was sized for, so its edges in the pump are slower than the timing bench shows with its fixed load. The rise bench at tt gives 4.013 V at the end and a rise time of 5.47 us with the ring still on the stage output, against 4.014 V and 5.32 us with the 54 fF caps in the whole sign-off run on the earlier phase generator.

The stage bench drives the phases from 3 ns ramps through 300 ohm (main) and 10 kOhm (auxiliary), five stages' share of the driver output resistance. A pumped node that floats leaves only tens of fF on its driver, so the ramp sets the edge (2.4 to 2.7 ns main and 2.4 ns auxiliary, 10 to 90%). With 2 ns ramps the same caps gave ratios about 0.015 higher.
