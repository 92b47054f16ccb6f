# Phase generator timing depends on the driver rail

The delay cells and their detectors now run on VRAIL, so that their trip points follow the same reference as their current, and the drivers' edges follow VRAIL over rppd. The timing bench therefore feeds both from cp_rail, fed from VREF through 10 kOhm, instead of an ideal 1.0 V source.

In the timing bench every slot fires from the end of the settling count to 1300 ns, and each main edge draws about 12.6 pC from the rail, about 250 uA on average. cp_rail, as it stands, does not hold VRAIL under this load (review of the first circuit, R12). The average VRAIL while firing (rail_v) is 0.810 V at tt, 0.640 V at slow and 0.948 V at fast, and 0.826 V and 0.805 V at the slow and fast crossings. A main edge pulls VRAIL down by about 60 mV, and the rail takes most of a slot to recover.

With the rail low, the main rise stretches to 4.45 ns at tt and 5.43 ns at the slow crossing, since the driver output chases a falling rail. At slow, with VRAIL near 0.63 V at ss and -20 C, the cells' detectors and level shifters run below the sum of their thresholds, the delays stretch beyond the slot, and the bench reports 6 alternation errors, 1 skip error and 9 unfinished auxiliary slots. The same deck with an ideal 1.0 V rail meets every timing target at tt, slow and the slow crossing (design note: Phase generator: turn-off interval across corners).

In idle, cp_rail turns its pass device off and pulls VRAIL to ground (R14). The auxiliary driver outputs follow it down, and the bench reports idle_aux_min_v of 0.42 to 0.60 V over the corners and crossings in the window from 1850 to 2000 ns, against 1.0 V with the ideal rail. The phase generator itself holds PC and PD high in idle.

Both faults belong to cp_rail, and the timing bench will meet its targets only once VRAIL holds 1.0 V under the drivers' load and through idle. Until then the generator shares the rail's weakness: a rail that sags far enough stops the pump's clock, where the RC delays on VDD kept running.
