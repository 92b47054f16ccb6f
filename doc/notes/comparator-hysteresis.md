# Comparator hysteresis from the output latch

The first output latch was a pair of kit NAND gates driven directly by the StrongARM outputs LA and LB. The input capacitance of a NAND input depends on the state of its other input, so the side that had last lost was loaded more lightly and was favoured at the next decision. The comparator bench (FB ramped upward through VREF) showed a trip point 1.5 mV above VREF at tt and 4.7 mV at fast, where the preamp gain is lowest.

LA and LB now drive one kit inverter each, and the set-reset latch is built from two NOR gates. The same bench gives -0.02 mV at tt and -0.24 mV at fast.
