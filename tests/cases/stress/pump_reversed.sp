stress measurement test netlist, devices in the other order
.subckt cp_core DA VDD VOUT VSS
xca2 a2 da cap_cmim w=10u l=10u
xmpa1 s1 vdd vdd s1 sg13_lv_pmos w=1u l=0.13u
+ ng=1
xmna2 s1 b2 a2 w2 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt cp_pump DA VDD VOUT VSS
xcore DA VDD VOUT VSS cp_core
.ends
.subckt cp_discharge VOUT VSS
xm2 vout vout n1 n1 sg13_lv_nmos w=1u l=1u
xm1 n1 vss vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt lunboost_analog VDD VOUT VSS
xdischarge VOUT VSS cp_discharge
xpump 0 VDD VOUT VSS cp_pump
.ends
xdut vdd vout 0 lunboost_analog
.end
