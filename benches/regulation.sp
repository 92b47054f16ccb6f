Lunboost in regulation from preset nodes, whole circuit
.include $ROOT/spice/lunboost_analog.spice

* supply, clock and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clocksource clk 50
vreference referencesource 0 1.0
rreference referencesource vref 10k

* requests through kit inverters
venable enableb 0 0
xenable en enableb vdd 0 sg13g2_inv_1
vdischarge dischargeb 0 {vdd}
xdischarge dis dischargeb vdd 0 sg13g2_inv_1

xdut vdd 0 clk vref en dis vout fire idle lunboost_analog

* load
cload vout 0 20p
bload vout 0 i=5u*tanh(max(v(vout), 0)/0.2)

* divider current, from a copy of the divider that follows the output
bcopy copysource 0 v=v(vout)
vdivider copysource dividertop 0
xdividercopy dividertop copyt3 copyt2 copyfb 0 cp_divider

.param vpreset=4.0
.include $ROOT/benches/preset.inc
.ic v(xdut.fb)={vpreset/4} v(xdut.t2)={vpreset/2} v(xdut.t3)={3*vpreset/4}

.control
set num_threads=1
save v(vout) v(fire) v(idle) i(vsupply) i(vdivider) v(xdut.fb)
tran 0.25n 5u
write regulation.raw v(vout)
meas tran vout_avg_v avg v(vout) from=2u to=5u
meas tran vout_min_v min v(vout) from=2u to=5u
meas tran vout_max_v max v(vout) from=2u to=5u
meas tran supply_avg avg i(vsupply) from=2u to=5u
meas tran divider_avg avg i(vdivider) from=2u to=5u
let ripple_mv = (vout_max_v - vout_min_v)*1e3
let idd_ua = -supply_avg*1e6
let idiv_ua = divider_avg*1e6
print vout_avg_v ripple_mv idd_ua idiv_ua vout_min_v vout_max_v
rusage
.endc
.end
