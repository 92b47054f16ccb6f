# Model bench: planted divider fault lost the comparator trip

The first run of the planted fault divider_unit_short ended in an error of the model bench, not in a failed row. With one unit resistor of 64 bypassed, FB is 15/63 of VOUT and the comparator trips near VOUT = 4.2 V, while the comparator benches ramped VOUT only from 3.968 to 4.032 V (FB within 8 mV of VREF at a ratio of exactly 1/4). FIRE never fell, the trip measurement failed, and signoff counts a crash as no catch.

The comparator and mismatch benches now centre their VOUT ramp on VREF divided by the ratio that the divider bench of the same run has just measured. A wrong ratio then moves the trip point, and the model regulates where the circuit would.

The same run stopped with "timestep too small" at 771 ns in mismatch sample 12 at slow and 1.08 V, while the comparator benches ran with a 0.5 ns maximum step. With the 0.25 ns maximum step of the whole-circuit benches the same sample runs through, at about one and a half times the CPU time, and every comparator and mismatch deck now uses it.
