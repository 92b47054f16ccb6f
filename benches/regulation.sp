Lunboost in regulation from preset nodes, whole circuit
.include $ROOT/spice/lunboost_analog.spice

* supply, clock and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clocksource clk 50
vreference referencesource 0 1.0
rreference referencesource vref 10k

* requests through kit inverters
venable enableb 0 0
xenable en enableb vdd 0 sg13g2_inv_1
vdischarge dischargeb 0 {vdd}
xdischarge dis dischargeb vdd 0 sg13g2_inv_1

xdut vdd 0 clk vref en dis vout fire idle lunboost_analog

* load
cload vout 0 20p
bload vout 0 i=5u*tanh(max(v(vout), 0)/0.2)

* divider current, from a copy of the divider that follows the output
bcopy copysource 0 v=v(vout)
vdivider copysource dividertop 0
xdividercopy dividertop copyt3 copyt2 copyfb 0 cp_divider

.param vpreset=4.0
.include $ROOT/benches/preset.inc
.ic v(xdut.fb)={vpreset/4} v(xdut.t2)={vpreset/2} v(xdut.t3)={3*vpreset/4}

.control
set num_threads=1
save v(vout) v(fire) v(idle) i(vsupply) i(vdivider) v(xdut.fb)
+ v(xdut.xpump.vrail) v(xdut.xpump.da) v(xdut.xpump.db) v(xdut.xpump.dc) v(xdut.xpump.dd)
tran 0.25n 5u
write regulation.raw v(vout)
meas tran vout_avg_v avg v(vout) from=2u to=5u
meas tran vout_min_v min v(vout) from=2u to=5u
meas tran vout_max_v max v(vout) from=2u to=5u
meas tran supply_avg avg i(vsupply) from=2u to=5u
meas tran divider_avg avg i(vdivider) from=2u to=5u
let ripple_mv = (vout_max_v - vout_min_v)*1e3
let idd_ua = -supply_avg*1e6
let idiv_ua = divider_avg*1e6
print vout_avg_v ripple_mv idd_ua idiv_ua vout_min_v vout_max_v

* phase edges at the core, 10 to 90% of the rail, the first three of each kind after 2 us
* each edge is found from its mid-point, because the phases carry glitches through 10 and 90%
meas tran rail_v avg v(xdut.xpump.vrail) from=2u to=5u
let low = 0.1*rail_v
let mid = 0.5*rail_v
let high = 0.9*rail_v
let main_min = 1
let main_max = 0
let aux_min = 1
let aux_max = 0
let index = 0
foreach phase da db dc dd
  let index = index + 1
  let phase_min = 1
  let phase_max = 0
  let k = 1
  while k <= 3
    meas tran t50 when v(xdut.xpump.$phase)=$&mid rise=$&k td=2u
    let before = t50 - 20n
    meas tran t10 when v(xdut.xpump.$phase)=$&low rise=last from=$&before to=$&t50
    meas tran t90 when v(xdut.xpump.$phase)=$&high rise=1 td=$&t50
    let edge = t90 - t10
    if edge < phase_min
      let phase_min = edge
    end
    if edge > phase_max
      let phase_max = edge
    end
    meas tran t50 when v(xdut.xpump.$phase)=$&mid fall=$&k td=2u
    let before = t50 - 20n
    meas tran t90 when v(xdut.xpump.$phase)=$&high fall=last from=$&before to=$&t50
    meas tran t10 when v(xdut.xpump.$phase)=$&low fall=1 td=$&t50
    let edge = t10 - t90
    if edge < phase_min
      let phase_min = edge
    end
    if edge > phase_max
      let phase_max = edge
    end
    let k = k + 1
  end

  * da and db are the main phases, dc and dd the auxiliary ones
  if index <= 2
    if phase_min < main_min
      let main_min = phase_min
    end
    if phase_max > main_max
      let main_max = phase_max
    end
  else
    if phase_min < aux_min
      let aux_min = phase_min
    end
    if phase_max > aux_max
      let aux_max = phase_max
    end
  end
end
let main_edge_min_ns = main_min*1e9
let main_edge_max_ns = main_max*1e9
let aux_edge_min_ns = aux_min*1e9
let aux_edge_max_ns = aux_max*1e9
let edge_min_ns = (main_min lt aux_min) * main_edge_min_ns + (main_min ge aux_min) * aux_edge_min_ns
let edge_max_ns = (main_max gt aux_max) * main_edge_max_ns + (main_max le aux_max) * aux_edge_max_ns
print edge_min_ns edge_max_ns main_edge_min_ns main_edge_max_ns aux_edge_min_ns aux_edge_max_ns
rusage
.endc
.end
