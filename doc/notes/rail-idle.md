# cp_rail: rail held through idle

The previous rail pulled VRAIL to ground in idle (MDIS), so the auxiliary driver outputs fell with it. A falling auxiliary phase kicks every auxiliary node below its stage output and turns every main PMOS on with its branch node low, which drains VOUT back through the chain. The rail then needed 210 to 352 ns after enable to reach 0.9 V (rail bench, ramp_ns, at fast and slow).

The rail now has no discharge device and no gate clamp. In idle NBIAS is 0 V, so the main tail and the bleed are off, and the loop runs on the trickle tail: MR, a 0.15u/20u PMOS with its gate on VSS, feeds about 0.3 uA into MRD and the tail copy MTT. The load in idle is only leakage (the drivers at rest and the reservoir's gate), and the pull-up M10 cuts the pass device off if VRAIL rises above VREF.

The rail bench holds IDLE high with NBIAS at 0 V from 1.5 to 7.5 us:

| corner | vrail_idle_v after 6 us | largest departure from VREF | idle_iq_ua |
|---|---|---|---|
| tt | 1.0000 V | 3.8 mV | 2.32 |
| slow | 0.9992 V | 2.9 mV | 1.15 |
| fast | 1.0036 V | 6.1 mV | 6.25 |
| ss, 1.32 V, 85 C | 1.0010 V | 5.7 mV | 1.50 |
| ff, 1.08 V, -20 C | 0.9984 V | 2.5 mV | 3.86 |

VRAIL never leaves 10 mV of VREF after IDLE falls (ramp_ns is 0 at every corner), so the first slot after enable sees the full rail and the settling count after enable need not cover a rail ramp.
