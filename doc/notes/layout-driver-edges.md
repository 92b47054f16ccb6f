# Pump core layout: driver edges into the drawn core

A first core bench fed DA to DD from cp_driver and cp_driver_aux on a 1.0 V rail, with 1 ns input edges. Into the extracted core the main phase rose from 10% to 90% in about 0.2 ns (0.11 ns by the bench's measure at tt and 1.08 V), and the auxiliary phase fell in 0.97 ns. A pumped node floats until its main PMOS or the receiving NMOS conducts, so during most of the edge the driver sees only the bottom-plate parasitics and the series path through each pumping capacitor to its node, about 0.3 pF in place of the 12.6 pF lumped load of the timing bench. The rppd resistors then set no edge, and the auxiliary fall started 1.5 ns after the main mid-point only because the main edge was so short.

The core bench now drives the phases from 3 ns ramps at the architecture's slot timing through the drivers' output resistance (70 Ohm main, 2 kOhm auxiliary), which gives 2.40 ns main and 2.42 ns auxiliary edges, a 3.1 ns turn-off interval and an auxiliary fall 0.76 ns after the main mid-point at tt and 1.08 V.

The edges of the timing bench (2 to 4 ns) are measured into lumped loads, so they do not show this. The regulation bench now measures the edges at the core in the whole circuit, three of each kind after 2 us. On commit 2be1763 the main phases switched in 0.127 to 0.144 ns and the auxiliary phases in up to 1.38, 1.61 and 1.84 ns at fast, tt and slow, so the whole circuit shows the same floating load. The stress, rise and regulation rows are met with these edges, and no driver that sets its own edge has been designed yet (design review, entry C5).
