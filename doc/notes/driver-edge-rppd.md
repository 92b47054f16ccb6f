# Clock drivers: edges set by rppd

The last stage of an inverter driver sets its edge through its own on-resistance, which moves by a factor of 2 between fast and slow. The timing bench gave a main rise of 1.96 ns at fast and an auxiliary rise of 4.04 ns at slow, so the drivers sat at both ends of the 2 to 4 ns window.

The last stage of cp_driver and cp_driver_aux now drives its load through two rppd resistors, one from the PMOS drain and one from the NMOS drain to OUT. The last stage is made wide enough that its on-resistance is a small part of the total, so the edge is close to 2.2 R C of the rppd and the load capacitors. The drive current is then the rail voltage over an rppd resistance, the same reference and resistor type that set the delay cells' current, and the edge spreads only with rppd and MIM. Splitting the resistor also limits the crowbar current of the last stage.

| driver | last stage (NMOS / PMOS) | pull-up rppd | pull-down rppd | load |
|---|---|---|---|---|
| cp_driver | 63u / 126u | 40u x 12u, about 70 ohm | 40u x 12u | 12.6 pF |
| cp_driver_aux | 4u / 8u | 1u x 8.5u, about 2 kOhm | 1u x 9.5u | 0.5 pF |

The main driver's first stages were scaled up with the last one (taper of about 5 and 6). The peak current of the main driver is about 14 mA, 0.35 mA per um of rppd width. The kit's current rating of rppd was not checked and must be before layout.

A hand-run deck of the drivers alone into the timing bench's loads, fed from an ideal 1.0 V rail with 0.2 ns input edges, gave the edges below (10 to 90%, ns). The auxiliary pull-up was 7.5u long in this deck.

| corner | main rise | main fall | auxiliary rise | auxiliary fall |
|---|---|---|---|---|
| tt | 2.84 | 2.65 | 2.66 | 3.10 |
| slow | 3.47 | 3.17 | 3.22 | 3.70 |
| fast | 2.26 | 2.21 | 2.15 | 2.58 |
| slow process, 1.32 V, 85 C | 3.57 | 3.28 | 3.30 | 3.80 |
| fast process, 1.08 V, -20 C | 2.21 | 2.13 | 2.10 | 2.51 |

The timing bench at fast with cp_rail gave an auxiliary rise of 1.95 ns (VRAIL at 0.95 V while firing), so the auxiliary pull-up is now 8.5u long. The figures of the timing bench are in the design note on the turn-off interval across corners.

The wider last stages leak more from VRAIL at rest. The rail bench gives a quiescent current (iq_ua) of 7.46 uA at tt, 6.94 uA at slow and 9.65 uA at fast, against 7.4 and 8.8 uA at tt and fast before, and a phase margin of 65.4, 75.8 and 74.5 deg.
