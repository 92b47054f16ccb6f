# Bias reference: NBIAS and PBIAS mirror ratio

With equal PMOS devices in the constant-gm loop (M3 and M4 both 4u/2u), a reference mirror on NBIAS (2u/2u into 0.6 V) carried 2.76 uA while one on PBIAS (4u/2u, drain 0.6 V below VDD) carried 2.48 uA at tt (operating point of the cell with R1 10 um long). The NBIAS diode M1 sits at its own Vgs of about 0.32 V, well below the 0.6 V at which the mirrors are read, and the long devices still show enough drain-voltage dependence to open an 11% gap.

M4 is 3.5u wide, which lowers the current in M1 relative to M3 until both mirrors read the same. R1 was then set to 10.8 um, giving 2.0 uA on both mirrors at tt (startup bench, ibias_ua and pbias_ua).
