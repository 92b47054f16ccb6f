bias reference start-up under a slow supply ramp

* ramped supply, every node starts at zero
vramp ramp_src 0 pwl(0 0 10u {vdd})
rramp ramp_src vdda 1
xidlea idlea vdda vdda 0 sg13g2_inv_1
xbiasa vdda idlea nbiasa pbiasa 0 cp_bias
xrefa refa nbiasa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vrefa refa 0 0.6
xloadna 0 nbiasa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=12
xloadpa vdda pbiasa vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=12

* preset operating point, steady supply
vsteady steady_src 0 {vdd}
rsteady steady_src vddb 1
xidleb idleb vddb vddb 0 sg13g2_inv_1
xbiasb vddb idleb nbiasb pbiasb 0 cp_bias
xrefb refb nbiasb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vrefb refb 0 0.6
xrefpb refpb pbiasb vddb vddb sg13_lv_pmos w=4u l=2u ng=1 m=1
vrefpb refpb 0 {vdd-0.6}
xloadnb 0 nbiasb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=12
xloadpb vddb pbiasb vddb vddb sg13_lv_pmos w=4u l=2u ng=1 m=12
.ic v(vddb)={vdd} v(nbiasb)=0.32 v(pbiasb)={vdd-0.49} v(xbiasb.rtop)=0.065 v(xbiasb.su)=0
+ v(xbiasb.idleb)={vdd} v(idleb)=0

* preset, then IDLE high from 3 us to 6 us
vidle idle_b 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd})
vsteadyc steadyc_src 0 {vdd}
rsteadyc steadyc_src vddc 1
xidlec idlec idle_b vddc 0 sg13g2_inv_1
xbiasc vddc idlec nbiasc pbiasc 0 cp_bias
xrefc refc nbiasc 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vrefc refc 0 0.6
xloadnc 0 nbiasc 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=12
xloadpc vddc pbiasc vddc vddc sg13_lv_pmos w=4u l=2u ng=1 m=12
.ic v(vddc)={vdd} v(nbiasc)=0.32 v(pbiasc)={vdd-0.49} v(xbiasc.rtop)=0.065 v(xbiasc.su)=0
+ v(xbiasc.idleb)={vdd} v(idlec)=0

.control
set num_threads=1
tran 5n 12u uic

meas tran ia find i(vrefa) at=12u
meas tran ib find i(vrefb) at=12u
meas tran ic find i(vrefc) at=12u
meas tran ioff find i(vrefc) at=5.5u
meas tran iddb avg i(vsteady) from=11u to=12u
meas tran iddoff avg i(vsteadyc) from=5u to=5.9u
meas tran ipb find i(vrefpb) at=12u
let ib95 = 0.95*ib
meas tran trestart when i(vrefc)=$&ib95 fall=1 td=6u

let ibias_ratio = ia/ib
let ibias_ua = -ib*1e6
let pbias_ua = ipb*1e6
let restart_ns = (trestart - 6e-6)*1e9
let restart_ratio = ic/ib
let ioff_na = -ioff*1e9
let bias_idd_ua = (-iddb - ipb)*1e6
let idle_idd_na = -iddoff*1e9
echo "ibias_ratio = $&ibias_ratio"
echo "ibias_ua = $&ibias_ua"
echo "pbias_ua = $&pbias_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "idle_ibias_na = $&ioff_na"
echo "idle_idd_na = $&idle_idd_na"
echo "restart_ratio = $&restart_ratio"
echo "restart_ns = $&restart_ns"
rusage
.endc
.end
