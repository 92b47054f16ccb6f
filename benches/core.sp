cp_core on cp_driver, cp_driver_aux and cp_rail, every slot firing
* loaded: 0 unloaded, 1 with 20 pF and 5 uA, 2 with the output held near 4 V by 26 uA
.param loaded=0
.param step={loaded == 2 ? 0.54 : (loaded == 1 ? 0.89 : 0.975)}
.param iout={loaded == 2 ? 26u : (loaded == 1 ? 5u : 0)}

* supply, reference, bias and idle
vsup vsup 0 {vdd}
rsup vsup vdd 1
vref vref0 0 1.0
rref vref0 vref 10k
vbsup vbsup 0 {vdd}
ibias vbsup nbias 2u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vidleb idleb 0 {vdd}
xidle idle idleb vdd 0 sg13g2_inv_1
xrail vdd vref nbias idle vrail vrail 0 cp_rail

* phases at VDD logic levels: DA slot then DB slot, 50 ns each
vpa pa0 0 pulse(0 {vdd} 0 1n 1n 43n 100n)
vpc pc0 0 pulse({vdd} 0 1.8n 1n 1n 37.2n 100n)
vpb pb0 0 pulse(0 {vdd} 50n 1n 1n 43n 100n)
vpd pd0 0 pulse({vdd} 0 51.8n 1n 1n 37.2n 100n)
rpa pa0 pa 50
rpb pb0 pb 50
rpc pc0 pc 50
rpd pd0 pd 50
xda pa da vrail 0 cp_driver
xdb pb db vrail 0 cp_driver
xdc pc dc vrail 0 cp_driver_aux
xdd pd dd vrail 0 cp_driver_aux

xcore da db dc dd vdd vout 0 cp_core

* 20 pF of MIM and the load current
xcload vout 0 cap_cmim w=41.2e-6 l=41.2e-6 m=8
iout vout 0 {iout}

* preset stage voltages
.ic v(vrail)=1.0 v(vout)={vdd+5*step}
.ic v(xcore.S1)={vdd+1*step} v(xcore.S2)={vdd+2*step} v(xcore.S3)={vdd+3*step} v(xcore.S4)={vdd+4*step}
.ic v(xcore.A1)={vdd} v(xcore.B1)={vdd} v(xcore.CA1)={vdd+1*step} v(xcore.CB1)={vdd+1*step}
.ic v(xcore.A2)={vdd+1*step} v(xcore.B2)={vdd+1*step} v(xcore.CA2)={vdd+2*step} v(xcore.CB2)={vdd+2*step}
.ic v(xcore.A3)={vdd+2*step} v(xcore.B3)={vdd+2*step} v(xcore.CA3)={vdd+3*step} v(xcore.CB3)={vdd+3*step}
.ic v(xcore.A4)={vdd+3*step} v(xcore.B4)={vdd+3*step} v(xcore.CA4)={vdd+4*step} v(xcore.CB4)={vdd+4*step}
.ic v(xcore.A5)={vdd+4*step} v(xcore.B5)={vdd+4*step} v(xcore.CA5)={vdd+5*step} v(xcore.CB5)={vdd+5*step}

.control
set num_threads=1
save v(vout) v(vrail) v(da) v(db) v(dc) v(dd) v(pa) v(pc) v(xcore.A1) v(xcore.B1) v(xcore.CA1) v(xcore.CB1) v(xcore.A2) v(xcore.B2) v(xcore.CA2) v(xcore.CB2) v(xcore.A3) v(xcore.B3) v(xcore.CA3) v(xcore.CB3) v(xcore.A4) v(xcore.B4) v(xcore.CA4) v(xcore.CB4) v(xcore.A5) v(xcore.B5) v(xcore.CA5) v(xcore.CB5) v(xcore.S1) v(xcore.S2) v(xcore.S3) v(xcore.S4) v(vdd) i(vsup)
tran 20p 1.5u 1.1u

* output, rail and supply over the last four slot pairs
meas tran vout_v avg v(vout) from=1.1u to=1.5u
meas tran vrail_v avg v(vrail) from=1.1u to=1.5u
meas tran vrail_min min v(vrail) from=1.1u to=1.5u
meas tran vrail_max max v(vrail) from=1.1u to=1.5u
meas tran isup avg i(vsup) from=1.1u to=1.5u
let droop_mv = (vrail_max - vrail_min)*1e3
let idd_ua = -isup*1e6

* driver edges and delays at the core
let lo = 0.1*vrail_v
let hi = 0.9*vrail_v
let mid = 0.5*vrail_v
let half = 0.5*v(vdd)[0]
meas tran main_rise_ns trig v(da) val=$&lo rise=1 targ v(da) val=$&hi rise=1
meas tran main_fall_ns trig v(da) val=$&hi fall=1 targ v(da) val=$&lo fall=1
meas tran aux_fall_ns trig v(dc) val=$&hi fall=1 targ v(dc) val=$&lo fall=1
meas tran aux_rise_ns trig v(dc) val=$&lo rise=1 targ v(dc) val=$&hi rise=1
meas tran main_delay_ns trig v(pa) val=$&half rise=1 targ v(da) val=$&mid rise=1
meas tran aux_delay_ns trig v(pc) val=$&half fall=1 targ v(dc) val=$&mid fall=1
let main_rise_ns = main_rise_ns*1e9
let main_fall_ns = main_fall_ns*1e9
let aux_fall_ns = aux_fall_ns*1e9
let aux_rise_ns = aux_rise_ns*1e9
let main_delay_ns = main_delay_ns*1e9
let aux_delay_ns = aux_delay_ns*1e9

* largest terminal-pair voltage; the auxiliary PMOS sits on the same three nodes as its main PMOS
let vmax_nmos = 0
let vmax_pmos = 0
let n1 = max(vecmax(abs(v(xcore.A1)-v(xcore.B1))), max(vecmax(abs(v(xcore.A1)-v(vdd))), vecmax(abs(v(xcore.B1)-v(vdd)))))
let p1 = max(max(vecmax(abs(v(xcore.A1)-v(xcore.CA1))), vecmax(abs(v(xcore.A1)-v(xcore.S1)))), vecmax(abs(v(xcore.CA1)-v(xcore.S1))))
let p1 = max(p1, max(max(vecmax(abs(v(xcore.B1)-v(xcore.CB1))), vecmax(abs(v(xcore.B1)-v(xcore.S1)))), vecmax(abs(v(xcore.CB1)-v(xcore.S1)))))
let vmax_nmos = max(vmax_nmos, n1)
let vmax_pmos = max(vmax_pmos, p1)
let n2 = max(vecmax(abs(v(xcore.A2)-v(xcore.B2))), max(vecmax(abs(v(xcore.A2)-v(xcore.S1))), vecmax(abs(v(xcore.B2)-v(xcore.S1)))))
let p2 = max(max(vecmax(abs(v(xcore.A2)-v(xcore.CA2))), vecmax(abs(v(xcore.A2)-v(xcore.S2)))), vecmax(abs(v(xcore.CA2)-v(xcore.S2))))
let p2 = max(p2, max(max(vecmax(abs(v(xcore.B2)-v(xcore.CB2))), vecmax(abs(v(xcore.B2)-v(xcore.S2)))), vecmax(abs(v(xcore.CB2)-v(xcore.S2)))))
let vmax_nmos = max(vmax_nmos, n2)
let vmax_pmos = max(vmax_pmos, p2)
let n3 = max(vecmax(abs(v(xcore.A3)-v(xcore.B3))), max(vecmax(abs(v(xcore.A3)-v(xcore.S2))), vecmax(abs(v(xcore.B3)-v(xcore.S2)))))
let p3 = max(max(vecmax(abs(v(xcore.A3)-v(xcore.CA3))), vecmax(abs(v(xcore.A3)-v(xcore.S3)))), vecmax(abs(v(xcore.CA3)-v(xcore.S3))))
let p3 = max(p3, max(max(vecmax(abs(v(xcore.B3)-v(xcore.CB3))), vecmax(abs(v(xcore.B3)-v(xcore.S3)))), vecmax(abs(v(xcore.CB3)-v(xcore.S3)))))
let vmax_nmos = max(vmax_nmos, n3)
let vmax_pmos = max(vmax_pmos, p3)
let n4 = max(vecmax(abs(v(xcore.A4)-v(xcore.B4))), max(vecmax(abs(v(xcore.A4)-v(xcore.S3))), vecmax(abs(v(xcore.B4)-v(xcore.S3)))))
let p4 = max(max(vecmax(abs(v(xcore.A4)-v(xcore.CA4))), vecmax(abs(v(xcore.A4)-v(xcore.S4)))), vecmax(abs(v(xcore.CA4)-v(xcore.S4))))
let p4 = max(p4, max(max(vecmax(abs(v(xcore.B4)-v(xcore.CB4))), vecmax(abs(v(xcore.B4)-v(xcore.S4)))), vecmax(abs(v(xcore.CB4)-v(xcore.S4)))))
let vmax_nmos = max(vmax_nmos, n4)
let vmax_pmos = max(vmax_pmos, p4)
let n5 = max(vecmax(abs(v(xcore.A5)-v(xcore.B5))), max(vecmax(abs(v(xcore.A5)-v(xcore.S4))), vecmax(abs(v(xcore.B5)-v(xcore.S4)))))
let p5 = max(max(vecmax(abs(v(xcore.A5)-v(xcore.CA5))), vecmax(abs(v(xcore.A5)-v(vout)))), vecmax(abs(v(xcore.CA5)-v(vout))))
let p5 = max(p5, max(max(vecmax(abs(v(xcore.B5)-v(xcore.CB5))), vecmax(abs(v(xcore.B5)-v(vout)))), vecmax(abs(v(xcore.CB5)-v(vout)))))
let vmax_nmos = max(vmax_nmos, n5)
let vmax_pmos = max(vmax_pmos, p5)
let vmax_aux_pmos = vmax_pmos

print vout_v vrail_v droop_mv idd_ua
print main_rise_ns main_fall_ns aux_fall_ns aux_rise_ns main_delay_ns aux_delay_ns
print vmax_nmos vmax_pmos vmax_aux_pmos n1 n2 n3 n4 n5 p1 p2 p3 p4 p5
rusage
.endc
.end
