# Co-simulation and the time-step control

With the d_cosim sequencer in the stress bench, ngspice printed "Reducing trtol to 1 for xspice 'A' devices". Any XSPICE instance makes ngspice lower the truncation-error tolerance from its default of 7 to 1 for the whole circuit, analog nodes included, unless the control variable xtrtol is set. The time step then follows the truncation error more closely on every edge of the pump.

A copy of the stress bench at tt and 1.32 V was run by hand to 3.3 us both ways. With trtol at 1 it took 583 s of CPU and 37650 time points, with `set xtrtol=7` 351 s and 23931 points. VOUT agreed within 0.1 mV at 2.0, 2.5, 3.0 and 3.3 us, and EN and the main phases switched at the same instants within 0.1 ns. At 1.7 times the CPU time the stress bench would pass its 60 minute limit.

The rise and stress benches set xtrtol to 7, the value that every bench without the sequencer uses, so that the sequencer changes neither their time-step control nor their cost. The other project options and the 0.25 ns maximum step are unchanged.

With xtrtol at 7, `signoff sim` at tt took 1613 s of CPU for the 13 us rise bench (commit 2b5219e) and 2376 s for the 22.3 us stress bench (commit 5a28de9), with other simulations on the remaining cores. Neither stopped.
