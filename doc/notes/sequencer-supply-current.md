# Sequencer supply current

The architecture gives the sequencer under 5 uA. The routed sequencer of commit 5a28de9 draws 23.8 uW at the typical library and 1.2 V (report_power with OpenSTA's default activity, flow bench), that is 19.8 uA, and 19.1 uW at the slow library. About two thirds is spent in the 27 flip-flops, mostly as clock energy: the kit's sg13g2_dfrbpq_1 takes about 32 fJ per clock period at its CLK pin alone, which is 8.6 uW for 27 of them at 10 MHz. The clock tree adds 3.9 uW.

No fix is in place. The platform lists the kit's clock-gating cells as cells not to use, so the counters cannot be stopped without a gated clock of plain cells, and sharing one counter between the settling count and the discharge interval or dropping a synchroniser stage would save only 3 or 4 flip-flops. The measured supply current in regulation is 114 uA without the sequencer, so with it the estimate is about 134 uA against the 200 uA limit. The d_cosim instance draws no supply current, so a whole-circuit supply figure must add this current.
