# Stress bench: both main phases high during the supply ramp

The stress bench at tt and 1.32 V on the schematics (`signoff sim signoff/lunboost.toml stress --corner tt -j 1 --schematic`, commit 3c4ca17) gave both_high_ns of 15.97 ns, against 0 ns for the project's row branch_exclusive_stress and 0 ns in the sign-off run of commit d138a82. Every other figure of the run was met, the largest terminal pair being 1.412 V.

All of it falls in one interval, from 0.621 to 0.637 us, while the supply ramps from 0 to 1.32 V over the first microsecond with the enable request already high. From about 0.55 us, with VDD near 0.73 V, DA and DB rise together, within a few millivolts of each other, reach 0.50 V at 0.621 us with VDD at 0.82 V and 0.56 V at 0.636 us, and then fall together to ground within a nanosecond. The first slot opens on DA at 0.640 us. No slot was open and IDLE was low throughout, and the core's nodes were still near ground (VOUT at 22 mV), so no device saw a stress figure from it.

The bench saves neither PA and PB nor VRAIL, so whether the phase generator's outputs or the drivers themselves sit at mid-rail below about 0.84 V was not seen. Since the run of d138a82 the phase generator and the comparator have had wire loads added to every net and the core's schematic has lost its loads, and which change brought the interval in was not run. No fix is in place, and the row stays missed.

## Cause and fix

A run of the first 0.9 us of the same deck at tt with every node saved showed the cause. With the enable request already high at power-up, IDLE stays low, so nothing clears the phase generator's state. READY came up high and both slot flip-flops came up with GAN and GBN low, so GA and GB were both high, and PA and PB followed MWIN until the first slot boundary sampled the branch toggle at 0.636 us. Which state the latches take on a supply ramp is a race, and the added wire loads changed its outcome.

Two 2 x 2 um cap_cmim now preset the READY latch on the ramp, READYN to VDD and READY to VSS, so READY starts low and READYN holds GA and GB cleared until the first slot. The same 0.9 us segment then gave no time with both main phases above 0.5 V at tt, slow and fast (the largest of the lower of DA and DB was 0.31, 0.28 and 0.34 V), and the timing bench gave the same figures as before at the three corners. The whole stress bench with the preset is judged in the next sign-off run.
