# Phase generator: level shifters stuck with a low rail

The delay cells run on VRAIL, and a level shifter takes each delay output (C1R, C2R, C3R) to the VDD logic. The first shifters had 0.6u pull-downs against 0.3u/0.3u cross-coupled PMOS. In a hand-run copy of the timing bench at slow (ss, 1.08 V, -20 C, 1000 ns) with the real cp_rail, VRAIL sat at 0.75 to 0.78 V while every slot fired. The pull-down whose gate is on VRAIL then lost to its PMOS, C1 stayed at 0.94 V instead of 0 V, and the windows MWIN0 and AWIN never reached a logic low. The timing bench at slow gave 10 alternation errors and 10 auxiliary phases that did not finish in their slot.

The pull-downs are now 1.5u, the PMOS 0.3u/0.6u, and the inverter that drives each shifter's source input is 2u/1.5u, because it sinks the pull-down current. A hand-run deck of one delay pair with an ideal rail gives:

| VRAIL | corner | delay, rising / falling edge (ns) |
|---|---|---|
| 0.75 V | slow, old sizes | no falling output |
| 0.75 V | slow | 12.6 / 14.7 |
| 0.85 V | tt / slow / fast | 6.8 / 7.3, 9.9 / 10.4, 4.8 / 5.1 |
| 1.0 V | tt / slow / fast | 6.6 / 6.9, 8.7 / 9.0, 4.9 / 5.1 |

The shifters now switch with the rail down to 0.75 V, but the delays stretch there, so the turn-off interval still needs the rail at 1.0 V (design note: Phase generator timing depends on the driver rail).

A slip met on the way: the cells' PMOS bias net was first named PB, which is also the phase output PB of the same sheet, so the two were joined. The bias nets are now NCELL and PCELL.
