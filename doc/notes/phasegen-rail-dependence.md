# Phase generator timing depends on the driver rail

The delay cells and their detectors now run on VRAIL, so that their trip points follow the same reference as their current, and the drivers' edges follow VRAIL over rppd. The timing bench therefore feeds both from cp_rail, fed from VREF through 10 kOhm, instead of an ideal 1.0 V source.

In the timing bench every slot fires from the end of the settling count to 1300 ns, and each main edge draws about 12.6 pC from the rail, about 250 uA on average. cp_rail, as it stands, does not hold VRAIL under this load (review of the first circuit, R12). The average VRAIL while firing (rail_v) is 0.810 V at tt, 0.640 V at slow and 0.948 V at fast, and 0.826 V and 0.805 V at the slow and fast crossings. A main edge pulls VRAIL down by about 60 mV, and the rail takes most of a slot to recover.

With the rail low, the main rise stretches to 4.45 ns at tt and 5.43 ns at the slow crossing, since the driver output chases a falling rail. At slow, with VRAIL near 0.63 V at ss and -20 C, the cells' detectors and level shifters run below the sum of their thresholds, the delays stretch beyond the slot, and the bench reports 6 alternation errors, 1 skip error and 9 unfinished auxiliary slots. The same deck with an ideal 1.0 V rail meets every timing target at tt, slow and the slow crossing (design note: Phase generator: turn-off interval across corners).

In idle, cp_rail turns its pass device off and pulls VRAIL to ground (R14). The auxiliary driver outputs follow it down, and the bench reports idle_aux_min_v of 0.42 to 0.60 V over the corners and crossings in the window from 1850 to 2000 ns, against 1.0 V with the ideal rail. The phase generator itself holds PC and PD high in idle.

Both faults belong to cp_rail, and the timing bench will meet its targets only once VRAIL holds 1.0 V under the drivers' load and through idle. Until then the generator shares the rail's weakness: a rail that sags far enough stops the pump's clock, where the RC delays on VDD kept running.

## With the rail that holds

With the cp_rail that follows its load and holds VREF through idle (design note: cp_rail: driver rail regulator), the timing bench (signoff sim, tt, slow and fast) gives an average VRAIL while firing of 0.967, 0.947 and 0.978 V and an idle auxiliary level of 0.999, 0.992 and 1.002 V, with no alternation, skip or unfinished-slot errors. The main rise at slow was then 4.15 ns, because the rail still sits 53 mV low there while every slot fires, so the main driver's pull-up rppd was shortened from 12u to 9u. The bench then gives:

| corner | turn-off interval (ns) | overlap (ns) | main rise / fall (ns) | auxiliary fall / rise (ns) |
|---|---|---|---|---|
| tt | 3.10 to 3.35 | 1.36 | 2.70 / 2.65 | 3.16 / 2.74 |
| slow | 3.75 to 4.02 | 1.87 | 3.47 / 3.23 | 3.84 / 3.38 |
| fast | 2.71 to 2.97 | 0.98 | 2.07 / 2.21 | 2.61 / 2.21 |

The main rise at fast (2.07 ns) and the auxiliary fall at slow (3.84 ns) are the edges closest to the specification's 2 to 4 ns.
