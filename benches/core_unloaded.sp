Lunboost pump core alone, unloaded output from preset nodes with every slot firing

* core supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* four phases on a 1.0 V rail at 10 MHz, one slot per branch in each period, with 3 ns edges
* slot A: aux D returns at 0, main B falls at 3 ns, main A rises at 8.5 ns, aux C falls at 10.2 ns
vpa pasource 0 pulse(0 1.0 8.5n 3n 3n 41.5n 100n)
vpb pbsource 0 pulse(0 1.0 58.5n 3n 3n 41.5n 100n)
vpc pcsource 0 pulse(1.0 0 10.2n 3n 3n 36.8n 100n)
vpd pdsource 0 pulse(1.0 0 60.2n 3n 3n 36.8n 100n)

* output resistance of the last stage of cp_driver (rppd, about 70 Ohm) and of cp_driver_aux (about 2 kOhm)
rpa pasource da 70
rpb pbsource db 70
rpc pcsource dc 2k
rpd pdsource dd 2k

xcore da db dc dd vdd vout 0 cp_core

* 20 pF and, in place of the divider, one rhigh of its total length (64 units of 58u x 0.8u), no load current
cload vout 0 20p
xdivider vout 0 0 rhigh w=0.8e-6 l=3712e-6 b=0

* stage outputs evenly spaced from a preset well below the expected output, branches low,
* auxiliary nodes on their stage outputs
.param vpreset=4.0
.param stage={(vpreset - vdd)/5}
.ic v(vout)={vpreset}
.ic v(xcore.s1)={vdd + stage} v(xcore.s2)={vdd + 2*stage}
.ic v(xcore.s3)={vdd + 3*stage} v(xcore.s4)={vdd + 4*stage}
.ic v(xcore.a1)={vdd} v(xcore.b1)={vdd}
.ic v(xcore.a2)={vdd + stage} v(xcore.b2)={vdd + stage}
.ic v(xcore.a3)={vdd + 2*stage} v(xcore.b3)={vdd + 2*stage}
.ic v(xcore.a4)={vdd + 3*stage} v(xcore.b4)={vdd + 3*stage}
.ic v(xcore.a5)={vdd + 4*stage} v(xcore.b5)={vdd + 4*stage}
.ic v(xcore.ca1)={vdd + stage} v(xcore.cb1)={vdd + stage}
.ic v(xcore.ca2)={vdd + 2*stage} v(xcore.cb2)={vdd + 2*stage}
.ic v(xcore.ca3)={vdd + 3*stage} v(xcore.cb3)={vdd + 3*stage}
.ic v(xcore.ca4)={vdd + 4*stage} v(xcore.cb4)={vdd + 4*stage}
.ic v(xcore.ca5)={vpreset} v(xcore.cb5)={vpreset}
.ic v(da)=0 v(db)=0 v(dc)=1.0 v(dd)=1.0

.control
set num_threads=1
save v(vout) v(da) v(db) v(dc) v(dd)
tran 0.25n 6u
meas tran vout_v avg v(vout) from=5.5u to=6u
meas tran vout_before avg v(vout) from=5u to=5.5u
let vout_rise_v = vout_v - 4.0
let drift_mv = (vout_v - vout_before)*1e3

* edges and timing at the core's phase inputs in the last period
meas tran main10 when v(da)=0.1 rise=1 td=5.9u
meas tran main90 when v(da)=0.9 rise=1 td=5.9u
meas tran mainmid when v(da)=0.5 rise=1 td=5.9u
meas tran otherlow when v(db)=0.1 fall=1 td=5.9u
meas tran aux90 when v(dc)=0.9 fall=1 td=5.9u
meas tran aux10 when v(dc)=0.1 fall=1 td=5.9u
let main_edge_ns = (main90 - main10)*1e9
let aux_edge_ns = (aux10 - aux90)*1e9
let turnoff_ns = (main10 - otherlow)*1e9
let overlap_ns = (aux90 - mainmid)*1e9
print vout_v vout_rise_v drift_mv main_edge_ns aux_edge_ns turnoff_ns overlap_ns
rusage
.endc
.end
