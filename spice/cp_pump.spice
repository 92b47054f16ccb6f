.subckt cp_pump CLK EN DIS FIRE NBIAS PBIAS VDD VREF VOUT STROBE IDLE DISCHG VSS
xphasegen CLK EN DIS FIRE NBIAS PBIAS VREF DELAYSET DELAYSET VRAIL VDD PA PB PC PD STROBE IDLE DISCHG VSS cp_phasegen
xrail VDD VREF NBIAS IDLE VRAIL VRAIL VSS cp_rail

* main drivers
xdriverA PA DA VRAIL VSS cp_driver
xdriverB PB DB VRAIL VSS cp_driver

* auxiliary drivers
xdriverC PC DC VRAIL VSS cp_driver_aux
xdriverD PD DD VRAIL VSS cp_driver_aux

xcore DA DB DC DD VDD VOUT VSS cp_core

* wire loads between blocks
* driver outputs to the core's edge, about 100 um on Metal4; the phase lines along the stages are
* part of the extracted core
xwireDA DA VSS cparasitic c=20f
xwireDB DB VSS cparasitic c=20f
xwireDC DC VSS cparasitic c=20f
xwireDD DD VSS cparasitic c=20f
xwirePA PA VSS cparasitic c=10f
xwirePB PB VSS cparasitic c=10f
xwirePC PC VSS cparasitic c=10f
xwirePD PD VSS cparasitic c=10f
xwireRail VRAIL VSS cparasitic c=150f
.ends cp_pump
