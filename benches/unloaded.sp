Lunboost unloaded output from preset nodes, pump only with every slot firing
.include $ROOT/spice/lunboost_analog.spice

* supply, clock and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clocksource clk 50
vreference referencesource 0 1.0
rreference referencesource vref 10k

* requests and a firing request held high, through kit inverters
venable enableb 0 0
xenable en enableb vdd 0 sg13g2_inv_1
vdischarge dischargeb 0 {vdd}
xdischarge dis dischargeb vdd 0 sg13g2_inv_1
vfire fireb 0 0
xfire fire fireb vdd 0 sg13g2_inv_1

.subckt pump_only CLK EN DIS FIRE VDD VREF VOUT VSS
xbias VDD IDLE NBIAS PBIAS VSS cp_bias
xpump CLK EN DIS FIRE NBIAS PBIAS VDD VREF VOUT STROBE IDLE DISCHG VSS cp_pump
.ends pump_only
xdut clk en dis fire vdd vref vout 0 pump_only

* 20 pF and the divider on the output, no load current
cload vout 0 20p
xdivider vout t3 t2 fb 0 cp_divider

* the preset sits well below the expected output, so a pump that delivers nothing fails
.param vpreset=4.0
.include $ROOT/benches/preset.inc
.ic v(fb)={vpreset/4} v(t2)={vpreset/2} v(t3)={3*vpreset/4}

.control
set num_threads=1
save v(vout) i(vsupply) v(xdut.xpump.da) v(xdut.xpump.db)
tran 0.25n 6u
let both = (v(xdut.xpump.da) gt 0.5) * (v(xdut.xpump.db) gt 0.5)
meas tran both_high_s integ both from=0 to=6u
let both_high_ns = both_high_s*1e9
meas tran vout_v avg v(vout) from=5.5u to=6u
meas tran vout_before avg v(vout) from=5u to=5.5u
let vout_rise_v = vout_v - 4.0
let drift_mv = (vout_v - vout_before)*1e3
print vout_v vout_rise_v drift_mv both_high_ns
rusage
.endc
.end
