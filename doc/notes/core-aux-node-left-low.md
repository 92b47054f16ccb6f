# Pump core: auxiliary node left below its stage output

The stress bench at tt and 1.32 V gives 2.42 V across the main PMOS of stage 3 (gate to drain) with Cs at 7u x 7u, against the specification's 1.45 V. The stage bench gives at most 0.99 V for the same devices, so the overstress comes from a state that one held stage does not reach.

In the stuck branch the auxiliary node sits about 1.2 V below its stage output between slots, so the main PMOS stays on, and the stage output follows its pumped node up and down. The restoring PMOS mc can only pull cA back to the stage output once the pumped node is below the stage output by a threshold, and the conducting main PMOS keeps the two equal, so nothing ends the state. Each kick then adds its 0.8 V to the 1.2 V offset. In the runs below the state starts during the rise, in the first slots after an enable drop (2.3 us) or during the rise (3.3 us), and lasts to the end of regulation.

How it starts can be seen in every slot of the early rise, with either Cs. During a transfer the giving node falls by up to 1 V, and the gate-to-channel capacitance of the main PMOS pulls cA about 0.25 V further down than the kick. The auxiliary rise only returns the kick, so when the main phase falls cA is still 0.33 to 0.39 V below the stage output, the main PMOS still conducts, and the stage output, with about 0.2 pF against 2.55 pF of pumping capacitor, is pulled down with the pumped node (stage 2 output to 0.03 V and stage 3 output to 0.1 V at 1.96 us, both runs).

Runs of the stress bench at tt and 1.32 V, 20 us:

| Cs | mc | ring tie | largest core pair | where |
|---|---|---|---|---|
| 6u x 6u | 0.5u | stage output (100 fF CJ) | 1.30 V to 4.40 us, then "timestep too small" on vdd (deck run by hand) | stage 3, main PMOS |
| 7u x 7u | 0.5u | stage output (100 fF CJ) | 2.42 V (1.39 V to 4.40 us) | stage 3, main PMOS gate to drain |
| 7u x 7u | 0.5u | stage input (20 fF CR) | 3.05 V | stage 4, main PMOS |
| 7u x 7u | 1u | stage input (20 fF CR) | 2.82 V | stage 3, main PMOS |
| 6u x 6u | 0.5u | stage input (20 fF CR) | 2.38 V (deck run by hand) | stage 2, main PMOS gate to drain, 10.75 us |

The state appears with the previous Cs as well, and a wider mc does not clear it, so neither the Cs size nor the ring tie is its cause. The previous core with the 100 fF capacitor could not be run past 4.40 us on the current phase generator, so which change first let it appear is not known. The whole sign-off run on the earlier phase generator gave 1.354 V at tt.

The limit stays missed. A fix has to return cA to its stage output before the main phase falls, for instance a restoring device that does not depend on the pumped node falling first, or an auxiliary return timed to follow the giving node's settling, and it needs the stress bench at every corner.

## Fix

Each auxiliary node now has a second 0.5u/0.13u PMOS (MCXA, MCXB) from the stage output, with its gate on the other branch's auxiliary node. In every slot of the other branch that gate is kicked 0.8 V below the stage output, so the device returns the node to the stage output whatever the pumped node does. Between slots both auxiliary nodes sit at the stage output and both devices are off. The stress bench at 1.32 V with this fix in stages 1 to 4 (stage 5's pair was left on an unconnected net in that run) gave 1.400 V at tt and 1.362 V at slow, against 3.20 V at tt without it (signoff sim stress, 21 us sequence). The stage bench gives a kick ratio of 0.78 to 0.80 at tt with the added gate load. The sign-off run named in the README has the figures of the final core at every corner.
