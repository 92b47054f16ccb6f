# Phase generator: FIRE sampling margin

FIRE is sampled as GAP rises, at the end of the first delay (auxiliary return to main fall), and the comparator's latch output is valid about 2.2 to 2.5 ns after STROBE rises at fast. With the current-starved first delay, GAP rose only about 2.8 ns after the CLK edge at fast, which left a few tenths of a nanosecond of setup margin, while the same delay took a large part of the slot at slow.

The first delay is now two RC halves of 125 um rppd into 40 fF. The timing bench reports the time from STROBE rising to GAP rising (strobe_to_sample_ns): 5.36 ns at fast, 6.51 ns at tt and 8.30 ns at slow. At fast this puts the sampling edge about 2.9 ns after FIRE is valid.
