# Discharge soft-start undershoot

The first whole-circuit stress bench at tt and 1.32 V put its largest pair voltage, 1.444 V, on MPS, the weak pull-up of the soft-start node SOFT in cp_discharge. When DISCHG rises, DISB falls and the channel of the 4 um long MPS forms, and its charge and overlap coupling pulled SOFT to -0.124 V. MPS then held 1.32 V plus the undershoot from source to drain. The capacitor on SOFT was an NMOS with source, drain and bulk on VSS. At 0 V it sits in depletion and offers only a few femtofarads, so it could not absorb the kick.

The capacitor is now a PMOS of the same size with source, drain and bulk on VDD. While SOFT is low it is fully inverted and gives the whole oxide capacitance, and it stays inverted until SOFT passes VDD minus its threshold, beyond the turn-on of MN1. The discharge bench at 1.32 V (a hand-run copy that also printed the minimum of SOFT) gave:

| corner | SOFT minimum, NMOS capacitor | SOFT minimum, PMOS capacitor | time to 0.2 V, PMOS capacitor |
|---|---|---|---|
| tt | -0.121 V | -0.034 V | 6.09 us |
| slow | -0.112 V | -0.031 V | 7.19 us |
| fast | -0.126 V | -0.037 V | 5.73 us |

The discharge times are within 0.03 us of those with the NMOS capacitor.
