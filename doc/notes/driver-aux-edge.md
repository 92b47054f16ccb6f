# Auxiliary driver: edge rate into the real load

The auxiliary driver's last stage (0.45u/0.9u) was sized for about 0.3 pF. Into the real load of about 0.5 pF (five 54 fF caps, plate parasitics and wire) the timing bench gave a 5.53 ns fall and a 5.24 ns rise at tt, and at slow the fall did not finish within the slot.

The last stage is now 0.83u/1.65u. The timing bench gives a fall of 2.86 ns at tt, 3.99 ns at slow and 2.18 ns at fast, each just slower than the main rise at the same corner (2.84, 3.94 and 1.97 ns). The rise is 2.90, 4.04 and 2.01 ns. The rise moves by a factor of 2.0 from fast to slow, so it sits at the two ends of the 2 to 4 ns range.
