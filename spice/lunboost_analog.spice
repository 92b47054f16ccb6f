.include cp_pump.spice

.subckt lunboost_analog VDD VSS CLK VREF EN DIS VOUT FIRE IDLE
xbias VDD IDLE NBIAS PBIAS VSS cp_bias
xpump CLK EN DIS FIRE NBIAS PBIAS VDD VREF VOUT STROBE IDLE DISCHG VSS cp_pump
xdivider VOUT T3 T2 FB VSS cp_divider
xcomparator VREF FB STROBE NBIAS IDLE VDD FIRE VSS cp_comparator
xdischarge VOUT T3 T2 FB DISCHG VDD VSS cp_discharge

* wire loads between blocks
xwireOut VOUT VSS cparasitic c=100f
xwireFb FB VSS cparasitic c=10f
xwireStrobe STROBE VSS cparasitic c=10f
xwireFire FIRE VSS cparasitic c=10f
xwireBiasN NBIAS VSS cparasitic c=30f
xwireBiasP PBIAS VSS cparasitic c=30f
xwireRef VREF VSS cparasitic c=20f
.ends lunboost_analog
