Lunboost rise from enable, whole circuit
.include $ROOT/spice/lunboost_analog.spice

* supply, clock and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clocksource clk 50
vreference referencesource 0 1.0
rreference referencesource vref 10k

* requests through kit inverters
venable enableb 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xenable en enableb vdd 0 sg13g2_inv_1
vdischarge dischargeb 0 {vdd}
xdischarge dis dischargeb vdd 0 sg13g2_inv_1

xdut vdd 0 clk vref en dis vout fire idle lunboost_analog

* load
cload vout 0 20p
bload vout 0 i=5u*tanh(max(v(vout), 0)/0.2)

* the rail's idle state, held only through the operating point, which does not converge from scratch
.ic v(xdut.xpump.vrail)=1.0

.control
set num_threads=1
save v(vout) v(en) v(fire) v(idle) i(vsupply) v(xdut.xpump.da) v(xdut.xpump.db) v(xdut.xpump.vrail)
tran 0.25n 16u
let both = (v(xdut.xpump.da) gt 0.5) * (v(xdut.xpump.db) gt 0.5)
meas tran both_high_s integ both from=0 to=16u
let both_high_ns = both_high_s*1e9
meas tran vrail_min_v min v(xdut.xpump.vrail) from=1u to=16u
meas tran enable_s when v(en)=0.6 rise=1
meas tran reach_s when v(vout)=3.84 rise=1
let rise_us = (reach_s - enable_s)*1e6
meas tran vout_end_v avg v(vout) from=15u to=16u
meas tran vout_max_v max v(vout) from=1u to=16u
print rise_us vout_end_v vout_max_v both_high_ns vrail_min_v
rusage
.endc
.end
