Lunboost device stress through power-up, rise, enable drops, idle, regulation, discharge and a re-enable request
.include $ROOT/spice/lunboost_analog.spice

* supply ramped with the enable request already high, clock and reference
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clocksource clk 50
vreference referencesource 0 1.0
rreference referencesource vref 10k

* enable dropped 10, 25 and 45 ns into fired slots of the rise, 5 us of idle from regulation,
* and a request during discharge
venable enableb 0 pwl(0 0
+ 2.010u 0 2.011u {vdd} 2.4u {vdd} 2.401u 0
+ 3.025u 0 3.026u {vdd} 3.4u {vdd} 3.401u 0
+ 4.045u 0 4.046u {vdd} 4.4u {vdd} 4.401u 0
+ 8.0u 0 8.001u {vdd} 13.0u {vdd} 13.001u 0
+ 19.0u 0 19.001u {vdd} 19.5u {vdd} 19.501u 0)
xenable en enableb vdd 0 sg13g2_inv_1

* discharge request while a slot is open
vdischarge dischargeb 0 pwl(0 0 1u {vdd} 16.020u {vdd} 16.021u 0)
xdischarge dis dischargeb vdd 0 sg13g2_inv_1

xdut vdd 0 clk vref en dis vout fire idle lunboost_analog

* load
cload vout 0 20p
bload vout 0 i=5u*tanh(max(v(vout), 0)/0.2)

.control
set num_threads=1
save v(vout) v(vdd) v(en) v(dis) v(fire) v(idle)
+ v(xdut.xpump.xcore.s1) v(xdut.xpump.xcore.s2) v(xdut.xpump.xcore.s3) v(xdut.xpump.xcore.s4)
+ v(xdut.xpump.xcore.a1) v(xdut.xpump.xcore.a2) v(xdut.xpump.xcore.a3) v(xdut.xpump.xcore.a4) v(xdut.xpump.xcore.a5)
+ v(xdut.xpump.xcore.b1) v(xdut.xpump.xcore.b2) v(xdut.xpump.xcore.b3) v(xdut.xpump.xcore.b4) v(xdut.xpump.xcore.b5)
+ v(xdut.xpump.xcore.ca1) v(xdut.xpump.xcore.ca2) v(xdut.xpump.xcore.ca3) v(xdut.xpump.xcore.ca4) v(xdut.xpump.xcore.ca5)
+ v(xdut.xpump.xcore.cb1) v(xdut.xpump.xcore.cb2) v(xdut.xpump.xcore.cb3) v(xdut.xpump.xcore.cb4) v(xdut.xpump.xcore.cb5)
+ v(xdut.fb) v(xdut.t2) v(xdut.t3) v(xdut.dischg)
+ v(xdut.xdischarge.n1) v(xdut.xdischarge.n2) v(xdut.xdischarge.n3) v(xdut.xdischarge.n4)
+ v(xdut.xdischarge.disb) v(xdut.xdischarge.soft)
+ v(xdut.xpump.da) v(xdut.xpump.db)
tran 0.25n 21u
write stress.raw
let both = (v(xdut.xpump.da) gt 0.5) * (v(xdut.xpump.db) gt 0.5)
meas tran both_high_s integ both from=0 to=21u
let both_high_ns = both_high_s*1e9
meas tran vout_peak_v max v(vout)
meas tran vout_final_v avg v(vout) from=20.5u to=21u
meas tran vout_idle_end_v find v(vout) at=13u
print vout_peak_v vout_final_v vout_idle_end_v both_high_ns
rusage
.endc
.end
