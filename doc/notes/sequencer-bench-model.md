# Sequencer bench: model and Icarus traps

The first pump model let two wrong sequencers pass. Copies of the RTL were run through the bench with one slip each, and a copy with no settling count and a copy with a 100-cycle discharge interval both printed no failure.

The model toggled FIRE on every strobe while the bias started. Strobes come at both CLK edges and the sequencer samples on the rising edge only, so it saw a constant FIRE and the missing settling count never showed. The model now toggles once a CLK period.

The model also drew the 5 uA load through a discharge, which took VOUT to 0.2 V in about 6.6 us instead of the 11.3 us of the discharge bench at slow. A 10 us interval then looked long enough. The load is now off while DIS is high, as in the discharge bench, and the short interval fails with VOUT at 0.34 V when EN returns.

With both changes every slip tried fails the bench: READY on FIRE low alone, no settling count, a settling count of 2, a 100-cycle interval, an interval that ends with the request, EN not blocked by DIS, and a FIRE history kept across enables.

Two Icarus traps gave false failures. In Icarus 13, $isunknown of a concatenation of nets returned 1 for known values, so every cycle failed. The benches test the XOR reduction against x instead. A reset asserted by the declaration `logic rst_n = 1'b0` makes no negative edge, so the RTL's asynchronous reset never acted and the outputs stayed unknown in reset. The benches now drive rst_n low from an initial block at time 0.
