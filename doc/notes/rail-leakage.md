# cp_rail: pass device leaking above VREF at fast

With 10u/0.13u mirror PMOS (MD, M5) and a 40u pass device, the rail bench at fast (1.32 V, 85 C) held VRAIL at 1.050 V at light load. With VRAIL above VREF the amplifier output X rose to within 34 mV of VDD, but the subthreshold current of the short M5 still flowed through M8 and M9 and was multiplied by the pass mirror, which then sourced more than the 2 uA bleed.

M5 and MD now have L = 0.5u and the pass device is 100u (50 times M6). The rail bench at fast then gave VRAIL = 1.021 V at light load, a residual offset that was removed later by the current-copy amplifier (design note: cp_rail: offset at rest).
