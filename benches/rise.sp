Lunboost rise from enable, whole circuit with the sequencer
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

* reset and requests through kit inverters
vreset resetb 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
xreset rst_n resetb vdd 0 sg13g2_inv_1
venable enableb 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xenable enable enableb vdd 0 sg13g2_inv_1
vdischarge dischargeb 0 {vdd}
xdischarge discharge dischargeb vdd 0 sg13g2_inv_1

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

* the rail's idle state, held only through the operating point, which does not converge from scratch
.ic v(xdut.xpump.vrail)=1.0

.control
set num_threads=1
* an XSPICE instance makes ngspice cut trtol from 7 to 1 for the whole circuit, which takes
* 1.7 times the CPU time; xtrtol keeps the time-step control of every other bench
set xtrtol=7
save v(vout) v(en) v(dis) v(fire) v(idle) v(ready) i(vsupply)
+ v(xdut.xpump.da) v(xdut.xpump.db) v(xdut.xpump.vrail)
tran 0.25n 12.5u
write rise.raw v(vout)
let both = (v(xdut.xpump.da) gt 0.5) * (v(xdut.xpump.db) gt 0.5)
meas tran both_high_s integ both from=0 to=12.5u
let both_high_ns = both_high_s*1e9
meas tran vrail_min_v min v(xdut.xpump.vrail) from=1u to=12.5u
meas tran enable_s when v(en)=0.6 rise=1
meas tran reach_s when v(vout)=3.84 rise=1
meas tran ready_s when v(ready)=0.6 rise=1
let rise_us = (reach_s - enable_s)*1e6
let ready_us = (ready_s - enable_s)*1e6
* the end-of-rise window follows the 12 us rise limit
meas tran vout_end_v avg v(vout) from=12u to=12.5u
meas tran vout_max_v max v(vout) from=1u to=12.5u
print rise_us ready_us vout_end_v vout_max_v both_high_ns vrail_min_v
rusage
.endc
.end
