# cp_rail: input pair headroom at 1.08 V

With VREF at 1.0 V and VDD at 1.08 V, the input pair keeps a drain-source voltage of only 0.08 V plus the difference between its own gate-source voltage and the source-gate voltage of its PMOS loads. The loads' voltage therefore has to stay below the pair's.

The first rail amplifier had 4u/0.5u input devices and 1.6u PMOS diode loads. In the rail bench at slow (1.08 V, -20 C) VRAIL settled at 1.073 V instead of 1.0 V, because the VREF-side input device was in triode and the loop had no gain. With a 2u/0.2u pair and 10u/0.5u loads in weak inversion the same bench gave 1.009 V.

Longer loads, tried against the offset, brought the failure back. With 4u/2u loads (two in parallel) and a 4u/0.5u pair, an operating-point deck at slow put TAIL at 0.549 V and MIR at 0.569 V, so the pair had 20 mV across it. An operating-point deck at slow gave these source-gate voltages for PMOS diodes at 2 uA: 0.444 V for 10u/0.5u, 0.452 V for 20u/1u and 0.549 V for 40u/2u, so in this process a longer PMOS needs more headroom, not less. A short NMOS has the higher gate-source voltage (0.407 V for 4u/0.2u and 0.346 V for 4u/0.5u at 2 uA).

The pair is now 2u/0.13u and the loads 20u/1u. At slow and rest the operating-point deck gives TAIL at 0.42 V and MIR at 0.62 V, 0.2 V across the pair. With a 270 uA load the adaptive tail raises the pair's current, TAIL falls to 0.31 V and the pair keeps 0.18 V (X at 0.49 V).
