# cp_rail: offset at rest

Offsets below come from the rail bench (offset_mv, or vrail_v for the previous rail) or from an operating-point deck of the rail with the drivers at rest. The previous rail sat above VREF by 13.9 mV at tt, 8.9 mV at slow and 20.1 mV at fast (rail bench, vrail_v). Its amplifier passed only the difference I(M2) - I(M1) through a diode at X, which carried almost nothing at rest, so X rose towards VDD, the mirror copying I(M1) into X went into triode, and at fast the leakage of the following copies was multiplied by the 50:1 pass mirror.

The new amplifier copies each side's current in full and compares the copies at G. Any error between the copies then has to be made up by the pair, and appears at the input as the copy error times about n Ut, about 35 mV per 100% of error, so the copies must agree within about 10%. They were mismatched by their drain voltages:

| variant | offset at rest, tt / slow / fast | dominant error |
|---|---|---|
| 2u/0.5u pair, 4u/1u loads, single NMOS diode for the I(M2) copy | 16.4 / 10.5 / 29.4 mV | M10 in triode with G within 0.1 V of VDD, M9 at 0.99 V against 0.36 V on its diode |
| loads 4u/2u, 200u pass | 7.9 / 12.3 / 17.1 mV | same, with the pair in triode at slow |
| cascoded NMOS stack for the I(M2) copy, loads 10u/0.5u | 1.4 / -3.2 / 6.4 mV | M5 at 0.19 V at slow and 0.7 V at fast, against 0.45 and 0.3 V on MD |
| loads 30u/1.5u | 0.56 / -1.84 / 3.55 mV | as above, smaller output conductance |
| loads 20u/1u, 8u stack, 8u diode, three bleed units | -0.53 / -4.07 / 2.67 mV | load regulation of the bleed at slow, copies at fast |
| 4u pair, 10u diode, two bleed units (final) | 0.03 / -2.88 / 2.97 mV | as above |

The cascoded stack (M8 over M8B, copied by M9 over M9B) makes the pull-down copy independent of G and lifts Y, so M5 works near the drain voltage of MD. The pull-up M10 needs G at least 0.1 V below VDD to stay in saturation at fast. The bleed keeps the pass device conducting at rest and so holds G below VDD (0.16 V below at fast with three units).

The remaining offset moves with the bleed. At slow the loop's transconductance at light load is lowest, and the bleed moves VRAIL down by about 0.45 mV per uA. At fast the copies leave about +5.5 mV, which the bleed pulls back. With the 6u diode, one bleed unit (about 2.5 uA) gave -1.48 mV at slow and 4.39 mV at fast (rail bench), three units -3.82 and 2.56 mV (rail bench) and four -4.86 and 1.89 mV (operating-point deck). An 8u diode with three units gave -4.07 and 2.67 mV. The final 4u pair and 10u diode raise the loop's gain at slow, so two units (about 5 uA) give -2.88 and 2.97 mV with the phase margin kept, and 0.45 and -0.57 mV at the two crossings. After the drivers are released at the end of the burst the rail bench's peak is 5.9 mV above VREF at fast and 1.0 mV at tt.
