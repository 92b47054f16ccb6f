# Phase generator: delay symmetry

A delay cell built from one current-starved inverter and a kit inverter gave a different delay on the two CLK edges. The turn-off interval at the driver outputs alternated between 3.5 and 6.2 ns at tt (hand-run deck with the timing bench's drivers and loads). The cause is that each CLK edge discharges the cell's node on one edge and charges it on the other, and the kit inverter trips below mid-supply, so the falling ramp travels further than the rising one.

The turn-off and overlap delays are now two equal halves with an inverter between them, so every edge passes one falling and one rising ramp. The same deck then gave 3.13 to 3.37 ns, and the timing bench at tt gives a turnoff_min_ns of 3.23 ns. The first delay (auxiliary return to main fall) stays a single half, because only its minimum matters.

The RC delay halves that replaced the current-starved cells keep this arrangement. Each half inverts on its own, so two halves in series ramp in opposite directions, and the first delay now has two halves as well. In the timing bench the intervals of successive slots differ by 0.02 ns at tt and 0.05 ns at slow.
