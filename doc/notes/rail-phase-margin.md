# cp_rail: phase margin at light load

The rail's dominant pole is the reservoir, and the second is the pass device's gate node G, whose conductance is that of the diode M6 carrying a fixed fraction of the pass current (a 20th in the final schematic). At light load M6 carries well under 1 uA, so the pole at G falls towards the unity-gain frequency. A loop-gain sweep at tt with no load of the variant with 30u/1.5u loads and a 2u diode showed the phase at -94 deg at 100 kHz, -145 deg at 1 MHz and -178 deg at 3 MHz. In the variant with a 6u diode and 20u/1u loads, the responses at G and X to the sensed rail roll off near 1.7 and 2.3 MHz.

| variant | pm light / full, tt (deg) | source |
|---|---|---|
| 30u/1.5u loads, 2u diode, 200u pass, one bleed unit, 12000 um2 | 14.2 / 42.6 | rail bench, hand run |
| same, 10u/0.5u loads | 32.6 / 69.4 at 270 uA | loop-gain deck |
| same, 100u pass | 31.8 / 65.6 at 270 uA | loop-gain deck |
| 4u diode, 10u/0.5u loads, 16000 um2 | 50.5 / 89.3 at 270 uA | loop-gain deck |
| 6u diode, 20u/1u loads, one bleed unit | 47.8 / 74.3 | rail bench |
| same, two bleed units | 54.5 / 74.2 at 270 uA | loop-gain deck |
| same, four bleed units | 62.4 / 74.2 at 270 uA | loop-gain deck |
| 8u diode, 8u Y stack, three bleed units | 56.2 / 64.6 | rail bench |
| 4u pair, 10u diode, two bleed units (final) | 56.3 / 64.4 | rail bench |

A larger diode lowers the pass-to-diode ratio and raises the pole at G, but costs drive at slow (see the note on the rail's drive). Shorter loads raise the poles at X and MIR but cost offset. The bleed raises the pass current at rest and with it the conductance at G. A larger mirror gain at G (three instead of two) or a smaller tail with a stronger adaptive copy each gave more drive at slow, and each cut the light-load margin at tt to between 38.6 and 45.8 deg (loop-gain deck), which leaves nothing for the crossings.

The final schematic gives, in the rail bench, 56.3 / 64.4 deg at tt, 71.2 / 84.9 at slow, 58.3 / 54.3 at fast, 50.4 / 62.2 at ss, 1.32 V, 85 C and 62.9 / 77.3 at ff, 1.08 V, -20 C (light / full). The lowest, 50.4 deg, is at the slow, hot crossing. A wider pair (8u) gave more drive at slow but brought the fast margin at 100 uA to 46 deg (loop-gain deck), so 4u was kept.

The full-load loop gain first used a 283 uA current source in place of the drivers. At slow its operating point did not converge (gmin and source stepping failed), because a current source that the pass device can only just supply leaves the solver no stable start. The drivers take C VRAIL per edge, so on average they are a resistor, and the bench now loads the rail with VRAIL divided by the measured driver current while firing (about 3.4 kOhm at slow).
