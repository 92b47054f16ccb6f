# Stress measurement failed on the extracted core

The first stress runs on the extracted core (tt, slow and fast at 1.32 V) ran to their ends, but the post script stopped with "xdut.xpump.xcore.x0 fits no device group". The measurement sorted the core's MOS into groups and stages by their instance names (mnA2, mpB3, mcA1), and Magic numbers the extracted devices X0, X1 and so on, one for each finger group.

A renumbered core device is now sorted by its nets: an NMOS is in the NMOS group, a PMOS with its drain or source on an auxiliary node (cA_k or cB_k) is in the auxiliary group, any other PMOS is a main PMOS, and the stage is the index of the pumped or auxiliary node that it touches. A device that touches none of them fails the run. The stress figures on the extracted core were then read from the same waveforms: 1.391, 1.360 and 1.357 V at tt, slow and fast, the worst device a stage-5 NMOS at tt and the discharge stack at slow and fast.
