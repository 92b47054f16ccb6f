# cp_rail: drive while every slot fires

Each fired slot takes about 13 pC from VRAIL (five 2.5 pF pumping capacitors swung by the rail, plus the auxiliary edge and the drivers' own charge). The rail bench with the four real drivers and cap_cmim loads measures an average driver current of 236 to 289 uA over the corners while every slot fires. The previous rail gave the pass device 50 times the current of its diode M6, and M6 carried at most the 4 uA tail current, so the drive was capped near 200 uA. At slow the pass device works in triode with 80 to 150 mV across it, where the 50:1 ratio collapses. The rail bench at tt with the previous rail gave a lowest VRAIL of 0.805 V and an average of 0.839 V while firing.

A current-mode loop of this kind regulates with an error of the load current divided by its transconductance, so the pair must stay well inside its linear range while M6 carries the load's share. The variants below were compared on an operating-point deck at slow with a 270 uA load:

| variant | VRAIL - VREF at 270 uA, slow | cause |
|---|---|---|
| 1u/1u cascoded Y stack, 4u diode, adaptive copy 0.25 of M6 | -112 mV | Y rose to 1.038 V, so M5 had 40 mV across it and stopped copying I(M2) |
| 4u/1u Y stack | -55 mV | MIR and X 52 mV apart, the tail too small for the 10 to 20 uA that M6 needs |
| 6u diode, 20u/1u loads (phase margin) | -82 mV | larger diode needs more current for the same gate voltage |
| adaptive copy twice M6, 8u Y stack, 8u diode | -51 mV | the tail follows the load, but the 2u pair is in strong inversion at its 34 uA tail and steered by a third |
| 4u pair, 10u diode, two bleed units (final) | -48 mV | as above, with a wider pair |

G must fall to about 0.5 V at slow for the pass device to deliver 300 uA with 80 mV across it, and the diode then carries about 20 uA. The adaptive part of the tail (MS, MSD, MTA) feeds twice the current of M6 into the tail, so the pair's current grows with the load and the drive is not capped by the bias. Its positive feedback is bounded by the main loop, since the pair steers the other way as soon as VRAIL passes VREF.

The reservoir was raised from 10000 to 16000 um2 (about 195 pF), which brings the droop of one main edge from about 110 to about 70 mV. A larger reservoir would exceed the area of the core's pumping capacitors.

With the final schematic the rail bench gives a lowest VRAIL of 0.930 V at tt, 0.913 V at slow and 0.943 V at fast, and 0.925 and 0.934 V at the two crossings. At slow the average while firing is 0.949 V, so the margin to 0.9 V is set by the load regulation there. A larger pass device at the same ratio (300u with a 12u diode) did not improve it (-51 mV on the deck above, with the 2u pair). The supply current while firing is 130 to 160 uA above the drivers' own current (rail bench, fire_idd_ua against driver_ua), most of it the adaptive tail and the two-times copies at G.
