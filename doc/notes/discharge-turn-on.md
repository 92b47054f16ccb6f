# Discharge turn-on transient

With DISCHG driving MN1 directly, a 1 ns edge drops N1 before N2 to N4 can follow. Each follower in turn holds its standing quarter of VOUT plus the step of the node below, and the discharge bench at tt and 1.32 V showed 1.31 V across MN3 for about a nanosecond. With the stack off, leakage parks every stack node within a few tens of millivolts of its gate, so each node has about 0.4 V to fall when the current starts.

MN1 is now driven through its own slow inverter (MPS, 0.15/4 um, and MNS) into a 2 x 2 um MOS capacitor (MCS), so its gate ramps over about 40 ns. The first version without MCS let the DISB edge couple through the long MPS gate and pull SOFT to -0.45 V, which put 1.49 V between the gate and drain of MN1 at tt and 1.32 V. With MCS the dip is about -0.12 V and MN1 sees at most VDD. The turn-on step across MN2 to MN4 is now 1.17 V at tt and 1.32 V. The largest pair voltage of the whole stack over a discharge from 4.16 V is the gate-source voltage of MN2 near the end (FB at VDD, N1 at ground), 1.31 V at 1.32 V.
