# Rise bench: operating point with the new rail

The rise bench starts from idle with no preset. With the cp_rail that follows its load and holds VREF through idle, its operating point failed at tt and slow ("Transient op failed, timestep too small" after gmin and source stepping), while the preset benches, which hold VRAIL at 1.0 V through the operating point, solved. The same deck with the previous rail solved by dynamic gmin stepping alone, and a plain operating-point analysis of the new deck solved only by source stepping, so the rail's idle loop (a trickle tail, and an adaptive tail fed back from the pass gate) gives the solver no easy start from zero.

A nodeset of 1.0 V on VRAIL did not help. The rise bench now holds VRAIL at 1.0 V through the operating point only (.ic), which is the rail's own idle level, and releases it for the transient. The stress bench, which ramps the supply from 0 V, shows the rail starting up by itself.
