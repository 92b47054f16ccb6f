Lunboost discharge stack from 4.16 V to ground

* supply and discharge request
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VREQ request 0 PWL(0 {vdd} 500n {vdd} 501n 0)
XREQ dischg request vdd 0 sg13g2_inv_1

* divider and stack, the divider's ends through ammeters
VDIVTOP vout divtop 0
VDIVGND divgnd 0 0
XDIV divtop t3 t2 fb divgnd cp_divider
XDIS vout t3 t2 fb dischg vdd 0 cp_discharge

* 20 pF load plus the core capacitance that follows VOUT down
XLOAD1 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16
XLOAD2 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16
XLOAD3 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16
XLOAD4 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16
XCORE1 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16
XCORE2 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16
XCORE3 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16
XCORE4 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16
XCORE5 vout 0 cap_cmim w=57.735e-6 l=57.735e-6 ic=4.16

* divider current, own copy on a fixed 4.16 V
VTOP top 0 4.16
XDIVI top t3i t2i fbi 0 cp_divider

* preset held through the operating point. uic would leave the stack nodes floating, and cap_cmim hides its plate behind a series resistor
.ic v(vout)=4.16 v(t3)=3.12 v(t2)=2.08 v(fb)=1.04 v(xdis.n4)=4.06 v(xdis.n3)=3.06 v(xdis.n2)=2.04 v(xdis.n1)=1.02
+ v(xdiv.xc4.1)=4.16 v(xdiv.xc3.1)=3.12 v(xdiv.xc2.1)=2.08 v(xdiv.xc1.1)=1.04
+ v(top)=4.16 v(t3i)=3.12 v(t2i)=2.08 v(fbi)=1.04
+ v(xdivi.xc4.1)=4.16 v(xdivi.xc3.1)=3.12 v(xdivi.xc2.1)=2.08 v(xdivi.xc1.1)=1.04

.control
set num_threads=1
save vout t3 t2 fb dischg vdd xdis.soft xdis.disb xdis.n1 xdis.n2 xdis.n3 xdis.n4 xdis.g1 xdis.g2 xdis.g3 vtop#branch vdivtop#branch vdivgnd#branch
tran 5n 20.5u

let itop = -vtop#branch*1e6
meas tran idiv_ua avg itop from=10u to=20u

* divider on the stack with DIS held, half the sum of the currents at its ends and taps
* the taps carry the difference of the currents at the two ends
meas tran itop_held avg vdivtop#branch from=19.5u to=20.5u
meas tran ignd_held avg vdivgnd#branch from=19.5u to=20.5u
let idiv_held_ua = (abs(itop_held) + abs(ignd_held) + abs(ignd_held - itop_held))*0.5e6
meas tran vout_final_v find v(vout) at=20.5u
let vhalf = 0.5*vecmax(v(dischg))
meas tran t_discharge trig v(dischg) val=$&vhalf rise=1 targ v(vout) val=0.2 fall=1
let t_discharge_us = t_discharge*1e6

* terminal pairs, bulk on source in the isolated PWells, upper devices first
let n1 = v(xdis.n1)
let n2 = v(xdis.n2)
let n3 = v(xdis.n3)
let n4 = v(xdis.n4)
let soft = v(xdis.soft)
let disb = v(xdis.disb)
let g1 = v(xdis.g1)
let g2 = v(xdis.g2)
let g3 = v(xdis.g3)
let supply = v(vdd)
let vmax_upper_v = 0
foreach pair vout-n4 vout-g3 g3-n4 n4-n3 g3-n3 n3-n2 g2-n3 g2-n2 n2-n1 g1-n2 g1-n1
  let pairs = vecmax(abs($pair))
  if pairs > vmax_upper_v
    let vmax_upper_v = pairs
  end
end

* gate selectors and the G1 pull-up, bulk on the gate node each drives
let vmax_select_v = 0
foreach pair g3-g2 g3-t3 t3-g2 g2-g1 g2-t2 t2-g1 g1-supply g1-fb fb-supply g1-disb disb-supply
  let pairs = vecmax(abs($pair))
  if pairs > vmax_select_v
    let vmax_select_v = pairs
  end
end

* then the bottom device, the soft-start and the inverter
let vmax_stack_v = vmax_upper_v
if vmax_select_v > vmax_stack_v
  let vmax_stack_v = vmax_select_v
end
foreach pair n1 soft n1-soft soft-disb soft-supply disb-supply disb dischg dischg-disb dischg-supply supply
  let pairs = vecmax(abs($pair))
  if pairs > vmax_stack_v
    let vmax_stack_v = pairs
  end
end

if abs(v(vout)[0] - 4.16) > 0.01
  echo preset of VOUT was lost
  quit
end

print vout_final_v
print vmax_stack_v
print vmax_upper_v
print vmax_select_v
print idiv_ua
print idiv_held_ua
print t_discharge_us
rusage
.endc
.end
