# Bias reference: start-up branch left on

The first start-up branch (M5 0.15u/10u pull-up, M6 1u/1u pull-down on NBIAS) did not switch off. At NBIAS near 0.28 V, M6 could not pull SU below 0.15 to 0.3 V, so M7 kept sinking current from PBIAS, and the reference current stopped following R1 (it stayed near 1.1 uA for R1 from 20 to 40 um, operating point at tt).

M5 is now 20 um long and M6 is 2u/0.5u. SU then sits below 20 mV in operation and the current scales with 1/R1 again.
