# cp_rail: driver rail regulator

cp_rail holds VRAIL at VREF for the four clock drivers, both while every slot fires and through idle. It is a current-mode regulator. An NMOS pair compares SENSE with VREF, each side's current is copied onto the pass device's gate node G, and G sits on a PMOS diode (M6) of which the 200u pass device is 20 times the size. A 16000 um2 PMOS reservoir supplies each driver edge, and the loop refills it between edges.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V core supply |
| VREF | input | 1.0 V reference, gate load only |
| NBIAS | input | 2 uA-per-unit NMOS bias (2u/2u), 0 V in idle |
| IDLE | input | not used inside the cell, kept for the port list of cp_pump |
| VRAIL | output | driver rail |
| SENSE | input | feedback sense, tied to VRAIL in cp_pump and opened by the rail bench for the loop gain |

## Operation

The pair (M1 on SENSE, M2 on VREF) runs from a tail made of three parts: two NBIAS units (MT, 4 uA), an always-on trickle (MR into MRD and MTT, about 0.3 uA) and an adaptive part (MS, MSD, MTA) that feeds twice the current of M6 back into the tail. Both drains sit on PMOS diodes (MA, MD). M10 copies twice I(M1) up into G, and M5 with the cascoded NMOS mirror (M8, M8B, M9, M9B) copies twice I(M2) down out of G. M6 carries the difference. When VRAIL is below VREF the difference drives the pass device on. When VRAIL is above VREF, M10 wins and pulls G to VDD, which cuts the pass device off completely, so leakage in the current copies cannot push VRAIL up.

Every copy that meets at G is compared at matched drain voltages. The cascoded NMOS stack sets Y near X, so M5 works at about the drain voltage of MD, and the cascode makes M9 independent of G. The 20u/1u loads stay in weak inversion, which keeps MIR and X high enough for the pair at 1.08 V. The pair itself is short (4u/0.13u), so its gate-source voltage is high and TAIL low, and wide enough to stay near weak inversion when the tail grows to about 30 uA under full load.

The adaptive tail lets the drive grow with the load. At slow the pass device works in triode with only 80 to 150 mV across it, and G has to reach about 0.5 V, which needs about 20 uA in M6. A fixed 4 uA tail cannot supply that, which is what capped the previous rail near 100 uA.

The bleed MBL (two NBIAS units, about 5 uA) keeps the pass device conducting at rest, so the pole at G stays above the loop's unity-gain frequency at light load. In idle NBIAS is 0 V, the bleed and the main tail are off, and the loop keeps VRAIL at VREF on the trickle tail alone. The auxiliary phases then stay at VREF through idle, and the first slot after enable sees the full rail.

The drivers draw C VRAIL from the rail at every edge, about 13 pC per fired slot, so on average they load it as a resistor of about 3.6 kOhm while every slot fires. The rail bench takes its full-load loop gain with that resistance, computed from the average driver current that the same bench measures.

## Figures

Rail bench (benches/rail.sp), final schematic. tt, slow and fast are `signoff sim` runs; the two crossings are hand-run copies of the same deck with the corner's models, supply and temperature.

| figure | tt | slow | fast | ss, 1.32 V, 85 C | ff, 1.08 V, -20 C |
|---|---|---|---|---|---|
| offset_mv (at rest) | 0.03 | -2.88 | 2.97 | 0.45 | -0.57 |
| vrail_min_v (every slot firing) | 0.930 | 0.913 | 0.943 | 0.925 | 0.934 |
| vrail_fire_v (average, last 1 us of firing) | 0.968 | 0.949 | 0.977 | 0.966 | 0.967 |
| release_mv (peak after the burst, from VREF) | 0.97 | -2.87 | 5.86 | 2.36 | -0.22 |
| driver_ua (drivers' average while firing) | 263 | 284 | 240 | 289 | 236 |
| fire_idd_ua (supply while firing) | 409 | 445 | 373 | 429 | 392 |
| iq_ua (at rest) | 22.3 | 21.0 | 26.1 | 21.0 | 24.7 |
| vrail_idle_v (after 6 us of idle) | 1.0000 | 0.9992 | 1.0036 | 1.0010 | 0.9984 |
| idle_dev_mv (largest departure in idle) | 3.8 | 2.9 | 6.1 | 5.7 | 2.5 |
| idle_iq_ua | 2.32 | 1.15 | 6.25 | 1.50 | 3.86 |
| pm_light_deg | 56.3 | 71.2 | 58.3 | 50.4 | 62.9 |
| pm_full_deg | 64.4 | 84.9 | 54.3 | 62.2 | 77.3 |
| unity_light_mhz | 1.68 | 1.39 | 1.64 | 1.65 | 1.72 |
| unity_full_mhz | 10.0 | 6.5 | 10.1 | 10.1 | 8.0 |
| ramp_ns (VRAIL more than 10 mV from VREF after IDLE falls) | 0 | 0 | 0 | 0 | 0 |

The lowest VRAIL falls in the first slots after enable at tt and fast, and in the steady firing at slow, where the average rail sits 51 mV below VREF because the loop's gain is lowest there. The quiescent current is above the 10 uA that the architecture budgets for the rail, because the bleed for phase margin costs 5 uA and the two-times copies at G another 6 uA. While every slot fires, the adaptive tail and its copies draw 130 to 160 uA on top of the drivers' current. In regulation slots fire sparsely, so this overhead is drawn only during the bursts.

The reservoir is 16 devices of 100u/10u (16000 um2, about 195 pF at 1.0 V), about the area of the core's pumping capacitors. It carries each 13 pC main edge with about 70 mV of droop.

## Whole circuit

A hand-run copy of the rise bench, with the other blocks as they stand on this branch and VRAIL measured, gave the following. Before enable VRAIL already sits at VREF, held through idle.

| figure | tt | slow |
|---|---|---|
| rise_us | 4.92 | 5.97 |
| vout_end_v | 4.014 | 4.002 |
| lowest VRAIL after enable | 0.945 V | 0.941 V |
| average VRAIL, 1 to 16 us | 0.987 V | 0.976 V |
| VRAIL at 0.45 us, before enable | 1.004 V | 0.999 V |

The earlier slow rise ended at 3.15 V with VRAIL at 0.61 to 0.75 V. The operating point at slow needed gmin stepping to fail over to source stepping before the transient started.

## Attempts

Each row is one schematic variant. Offsets come from an operating-point deck (the rail and the drivers at rest, with no load or a 270 uA current load) and the other figures from hand-run copies of the rail bench, unless the run is named. The loop-gain deck named in the other rail notes is the operating-point deck with the loop opened at SENSE as in the rail bench, swept at 0, 100, 270 and 600 uA.

| variant | offset tt / slow / fast (mV) | vrail_min tt / slow / fast (V) | pm_light tt (deg) |
|---|---|---|---|
| previous rail (mirrored error current, 50:1 pass mirror, 10000 um2), rail bench | 13.9 / 8.9 / 20.1 | 0.805 at tt | 65.3 |
| symmetric copies at G, 100u pass, 2u diode, adaptive tail, 10000 um2 | 16.4 / 10.5 / 29.4 | 0.900 / 0.863 / not run | 83 (no full-load figure) |
| loads 4u/2u, 200u pass, 12000 um2 | 7.9 / 12.3 / 17.1 | not run | not run |
| cascoded Y stack, loads 30u/1.5u | 0.56 / -1.84 / 3.55 | 0.923 / 0.900 / not run | 14.2 |
| loads 10u/0.5u, 4u diode, 16000 um2 | 1.04 / -3.65 / not run | 0.907 / 0.837 / not run | 58.0 |
| 4u Y stack, 6u diode, loads 20u/1u, one bleed unit (commit 0b4b50c), rail bench | 1.22 / -1.48 / 4.39 | 0.915 / 0.887 / 0.931 | 47.8 |
| three bleed units, adaptive copy twice M6 (commit ba38680), rail bench | -0.43 / -3.82 / 2.56 | 0.932 / 0.912 / 0.945 | 51.8 (45.3 at ss, 1.32 V, 85 C) |
| 8u Y stack and 8u diode (commit 7186a43), rail bench | -0.53 / -4.07 / 2.67 | 0.929 / 0.911 / 0.942 | 56.2 (50.0 at ss, 1.32 V, 85 C) |
| 4u pair, 10u diode, two bleed units (final), rail bench | 0.03 / -2.88 / 2.97 | 0.930 / 0.913 / 0.943 | 56.3 (50.4 at ss, 1.32 V, 85 C) |

The causes behind the rows are in the notes on the rail's drive, offset, phase margin and headroom.
