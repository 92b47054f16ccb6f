Lunboost device stress through power-up, rise, enable drops, idle, re-enable, regulation and the start of a discharge
.include $ROOT/spice/lunboost_analog.spice
.include $ROOT/spice/lunboost_seq_cosim.spice

* the sequencer's gate netlist in Icarus, built by make cosim
.model lunboost_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lunboost_seq_cosim.vvp"]

* supply ramped with the enable request already high, clock and reference
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clocksource clk 50
vreference referencesource 0 1.0
rreference referencesource vref 10k

* reset released once the supply is up
vreset resetb 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
xreset rst_n resetb vdd 0 sg13g2_inv_1

* each request falls 2.3 ns before EN, which then drops 10, 25 and 45 ns into fired slots of the
* rise; each drop lasts past three CLK edges, then 5 us of idle as the rise reaches the target
venable enableb 0 pwl(0 0
+ 2.0077u 0 2.0087u {vdd} 2.35u {vdd} 2.351u 0
+ 3.0727u 0 3.0737u {vdd} 3.35u {vdd} 3.351u 0
+ 4.0927u 0 4.0937u {vdd} 4.35u {vdd} 4.351u 0
+ 9.5u 0 9.501u {vdd} 14.5u {vdd} 14.501u 0)
xenable enable enableb vdd 0 sg13g2_inv_1

* discharge request 20 ns into a fired slot in regulation, with the enable request held; the run
* ends once the stack has turned on from the regulated output, and the re-enable bench carries the
* rest of the discharge
vdischarge dischargeb 0 pwl(0 {vdd} 17.3177u {vdd} 17.3187u 0)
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

.control
set num_threads=1
* an XSPICE instance makes ngspice cut trtol from 7 to 1 for the whole circuit, which takes
* 1.7 times the CPU time; xtrtol keeps the time-step control of every other bench
set xtrtol=7
save v(vout) v(vdd) v(en) v(dis) v(fire) v(idle) v(enable) v(discharge) v(ready)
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
tran 0.25n 19u
write stress.raw
let both = (v(xdut.xpump.da) gt 0.5) * (v(xdut.xpump.db) gt 0.5)
meas tran both_high_s integ both from=0 to=19u
let both_high_ns = both_high_s*1e9
meas tran vout_peak_v max v(vout)
meas tran vout_final_v avg v(vout) from=18.5u to=19u
meas tran vout_idle_end_v find v(vout) at=14.5u

* main phase 8 to 14 ns after each EN drop and after DIS, near the rail in a fired slot
let phase = (v(xdut.xpump.da) gt v(xdut.xpump.db)) * v(xdut.xpump.da) + (v(xdut.xpump.da) le v(xdut.xpump.db)) * v(xdut.xpump.db)
meas tran drop1_s when v(en)=0.6 fall=1
meas tran drop2_s when v(en)=0.6 fall=2
meas tran drop3_s when v(en)=0.6 fall=3
meas tran dis_s when v(dis)=0.6 rise=1
let window = 8n
let width = 6n
let drop1_from = drop1_s + window
let drop1_to = drop1_from + width
let drop2_from = drop2_s + window
let drop2_to = drop2_from + width
let drop3_from = drop3_s + window
let drop3_to = drop3_from + width
let dis_from = dis_s + window
let dis_to = dis_from + width
meas tran drop1_phase_v max phase from=$&drop1_from to=$&drop1_to
meas tran drop2_phase_v max phase from=$&drop2_from to=$&drop2_to
meas tran drop3_phase_v max phase from=$&drop3_from to=$&drop3_to
meas tran dis_phase_v max phase from=$&dis_from to=$&dis_to
let drop_phase_v = (drop1_phase_v lt drop2_phase_v) * drop1_phase_v + (drop1_phase_v ge drop2_phase_v) * drop2_phase_v
let drop_phase_v = (drop_phase_v lt drop3_phase_v) * drop_phase_v + (drop_phase_v ge drop3_phase_v) * drop3_phase_v

* EN held off once DIS has risen
meas tran en_discharge_max_v max v(en) from=$&dis_to to=19u
print vout_peak_v vout_final_v vout_idle_end_v both_high_ns drop_phase_v dis_phase_v en_discharge_max_v
rusage
.endc
.end
