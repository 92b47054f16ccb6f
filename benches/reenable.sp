Lunboost discharge from a regulated output, re-enable after the interval and rise to READY
.include $ROOT/spice/lunboost_analog.spice
.include $ROOT/spice/lunboost_seq_cosim.spice

* the sequencer's gate netlist in Icarus, built by make cosim
.model lunboost_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lunboost_seq_cosim.vvp"]

* supply, clock and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clocksource clk 50
vreference referencesource 0 1.0
rreference referencesource vref 10k

* reset, then a discharge request from idle at 4.0 V and an enable request held through the interval
vreset resetb 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
xreset rst_n resetb vdd 0 sg13g2_inv_1
vdischarge dischargeb 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.5u 0 1.501u {vdd})
xdischarge discharge dischargeb vdd 0 sg13g2_inv_1
venable enableb 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
xenable enable enableb vdd 0 sg13g2_inv_1

xseq clk rst_n enable discharge fire idle en dis ready discharging vdd 0 lunboost_seq_cosim
xdut vdd 0 clk vref en dis vout fire idle lunboost_analog

* wires between sequencer and pump, READY into a kit gate
cwireEn en 0 10f
cwireDis dis 0 10f
cwireFire fire 0 10f
cwireIdle idle 0 10f
xloadReady readyb ready vdd 0 sg13g2_inv_1
cwireReady ready 0 20f
cwireFlag discharging 0 20f

* load
cload vout 0 20p
bload vout 0 i=5u*tanh(max(v(vout), 0)/0.2)

.param vpreset=4.0
.include $ROOT/benches/preset.inc

.control
set num_threads=1
* an XSPICE instance makes ngspice cut trtol from 7 to 1 for the whole circuit
set xtrtol=7
save v(vout) v(vdd) v(en) v(dis) v(fire) v(idle) v(enable) v(discharge) v(ready) v(discharging)
+ v(xdut.xpump.xcore.s1) v(xdut.xpump.xcore.s2) v(xdut.xpump.xcore.s3) v(xdut.xpump.xcore.s4)
+ v(xdut.xpump.xcore.a1) v(xdut.xpump.xcore.a2) v(xdut.xpump.xcore.a3) v(xdut.xpump.xcore.a4) v(xdut.xpump.xcore.a5)
+ v(xdut.xpump.xcore.b1) v(xdut.xpump.xcore.b2) v(xdut.xpump.xcore.b3) v(xdut.xpump.xcore.b4) v(xdut.xpump.xcore.b5)
+ v(xdut.xpump.xcore.ca1) v(xdut.xpump.xcore.ca2) v(xdut.xpump.xcore.ca3) v(xdut.xpump.xcore.ca4) v(xdut.xpump.xcore.ca5)
+ v(xdut.xpump.xcore.cb1) v(xdut.xpump.xcore.cb2) v(xdut.xpump.xcore.cb3) v(xdut.xpump.xcore.cb4) v(xdut.xpump.xcore.cb5)
+ v(xdut.fb) v(xdut.t2) v(xdut.t3) v(xdut.dischg)
+ v(xdut.xdischarge.n1) v(xdut.xdischarge.n2) v(xdut.xdischarge.n3) v(xdut.xdischarge.n4)
+ v(xdut.xdischarge.disb) v(xdut.xdischarge.soft)
+ v(xdut.xdischarge.g1) v(xdut.xdischarge.g2) v(xdut.xdischarge.g3)
+ v(xdut.xpump.da) v(xdut.xpump.db)
* the run ends once READY has risen and VOUT has reached 3.84 V after the re-enable, or 12 us after
* EN at the latest, with the figures that need them missing
stop when v(ready) > 0.6
tran 0.25n 34u
delete all
let vout_now = v(vout)[length(v(vout)) - 1]
if vout_now < 3.84
  stop when v(vout) > 3.84
  resume
  delete all
end
let finish_stop = time[length(time) - 1] + 20n
stop when time > $&finish_stop
resume
write stress.raw
let finish = time[length(time) - 1]
let both = (v(xdut.xpump.da) gt 0.5) * (v(xdut.xpump.db) gt 0.5)
meas tran both_high_s integ both from=0 to=$&finish
let both_high_ns = both_high_s*1e9

* the re-enable comes only once the interval has ended, with the output below 0.2 V
meas tran dis_s when v(dis)=0.6 rise=1
meas tran enable_s when v(en)=0.6 rise=1
meas tran vout_enable_v find v(vout) when v(en)=0.6 rise=1
meas tran en_discharge_max_v max v(en) from=1u to=20u
let interval_us = (enable_s - dis_s)*1e6

* rise from the re-enable, and the output when READY rises
meas tran reach_s when v(vout)=3.84 rise=1 td=$&enable_s
meas tran ready_s when v(ready)=0.6 rise=1
meas tran vout_ready_v find v(vout) when v(ready)=0.6 rise=1
let rise_us = (reach_s - enable_s)*1e6
let ready_us = (ready_s - enable_s)*1e6
print interval_us vout_enable_v en_discharge_max_v both_high_ns rise_us ready_us vout_ready_v
rusage
.endc
.end
