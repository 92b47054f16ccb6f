# cp_rail: error amplifier out of headroom at 1.08 V

The first rail amplifier had 4u/0.5u input devices and 1.6u PMOS diode loads, with the pass device mirrored straight from the output diode. In the rail bench at slow (1.08 V, -20 C) VRAIL settled at 1.073 V instead of 1.0 V. The PMOS diode put the amplifier output near 0.53 V while the tail sat near 0.6 V, so the VREF-side input device was in triode and the loop had no gain.

The input pair is now 2u/0.2u (tail near 0.5 V), the loads are 10u/0.5u PMOS in weak inversion (output node near 0.7 V), and the error current reaches the pass gate through a separate mirror chain (M5, M8, M9, M6), so the pass gate can swing to within a saturation voltage of VSS. The rail bench at slow then gave VRAIL = 1.009 V at light load.
