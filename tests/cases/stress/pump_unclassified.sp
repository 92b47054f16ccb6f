stress measurement test netlist
.subckt cp_core DA VDD VOUT VSS
X0 a2 b2 s1 w2 sg13_lv_nmos w=1u l=0.13u
X1 s1 vdd vdd s1 sg13_lv_pmos w=0.5u l=0.13u
xca2 a2 da cap_cmim w=10u l=10u
.ends
.subckt cp_pump DA VDD VOUT VSS
xcore DA VDD VOUT VSS cp_core
.ends
.subckt cp_discharge VOUT VSS
xm1 n1 vss vss vss sg13_lv_nmos w=1u l=1u
xm2 vout vout n1 n1 sg13_lv_nmos w=1u l=1u
.ends
.subckt lunboost_analog VDD VOUT VSS
xpump 0 VDD VOUT VSS cp_pump
xdischarge VOUT VSS cp_discharge
.ends
xdut vdd vout 0 lunboost_analog
.end
