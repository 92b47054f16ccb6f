phase generator timing through the clock drivers

* phase generator and bias on their own supply
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
xbias vdd idle nbias pbias 0 cp_bias
xgen clk en dis fire nbias pbias vref biasset biassense vrail_gen vdd pa pb pc pd strobe idle dischg 0 cp_phasegen
vgenrail vrail vrail_gen 0

* delay bias loop, opened above a few mHz for the loop gain
lbreak biasset biassense 1n
cbreak biassense inject 1e-18
vinject inject 0 dc 0 ac 1

* reference and driver rail
vreference reference_src 0 1.0
rreference reference_src vref 10k
vddrail vddrail_src 0 {vdd}
rddrail vddrail_src vddrail 1
xrail vddrail vref nbias idle vrail vrail 0 cp_rail
xwirerail vrail 0 cparasitic c=150f

* stimulus
vlogic vlogic 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_b 0 dc {vdd} pwl(0 {vdd} 150n {vdd} 151n 0 1725n 0 1726n {vdd})
xen en en_b vlogic 0 sg13g2_inv_1
vdis dis_b 0 pwl(0 {vdd} 1900n {vdd} 1901n 0)
xdis dis dis_b vlogic 0 sg13g2_inv_1

* fire every slot until 1300 ns, then the pattern 0 1 0 0 1 1 0 1 1, changing 2.5 ns after each CLK edge
vfire fire_b 0 pwl(0 0 1322.5n 0 1323.5n {vdd} 1372.5n {vdd} 1373.5n 0 1422.5n 0 1423.5n {vdd}
+ 1522.5n {vdd} 1523.5n 0 1622.5n 0 1623.5n {vdd} 1672.5n {vdd} 1673.5n 0)
xfire fire fire_b vlogic 0 sg13g2_inv_1

* drivers and their loads
xdrva pa oa vrail 0 cp_driver
xdrvb pb ob vrail 0 cp_driver
xdrvc pc oc vrail 0 cp_driver_aux
xdrvd pd od vrail 0 cp_driver_aux
xloada oa 0 cap_cmim w=64.5u l=64.5u m=2
xloadb ob 0 cap_cmim w=64.5u l=64.5u m=2
xloadc oc 0 cap_cmim w=18.3u l=18.3u m=1
xloadd od 0 cap_cmim w=18.3u l=18.3u m=1

* main drivers into the light load of the drawn core, where the pumped nodes float through most of the edge
xdrvla pa ola vrail 0 cp_driver
xdrvlb pb olb vrail 0 cp_driver
xloadla ola 0 cap_cmim w=14u l=14u m=1
xloadlb olb 0 cap_cmim w=14u l=14u m=1

.control
set num_threads=1
save oa ob oc od ola olb idle dischg strobe xgen.gap vlogic vrail biasset biassense nbias i(vdd) i(vgenrail)
tran 0.1n 2000n uic

* thresholds on the rail as it runs
meas tran rail_v avg v(vrail) from=700n to=1300n
let swing = rail_v
let low = 0.1*swing
let mid = 0.5*swing
let high = 0.9*swing
meas tran logic find v(vlogic) at=700n
let vmid = 0.5*logic

* every slot fires from 700 to 1300 ns
let toff = 1e3
let toffmax = 0
let edgemin = 1e3
let ovl = 1e3
let mrise = 0
let mfall = 0
let lrise = 0
let lfall = 0
let afall = 0
let arise = 0
let alt_errors = 0
let aux_short = 0
let sample = 1e3
let sequence = 0
let last = 0
let slot = 0
while slot < 12
  let start = 720e-9 + slot*50e-9
  meas tran fa when v(oa)=$&low fall=1 td=$&start
  meas tran fb when v(ob)=$&low fall=1 td=$&start
  meas tran ra when v(oa)=$&low rise=1 td=$&start
  meas tran rb when v(ob)=$&low rise=1 td=$&start
  if fa < fb
    let gap = rb - fa
    meas tran m10 when v(ob)=$&low rise=1 td=$&start
    meas tran m50 when v(ob)=$&mid rise=1 td=$&start
    meas tran m90 when v(ob)=$&high rise=1 td=$&start
    meas tran a90 when v(od)=$&high fall=1 td=$&start
    meas tran a10 when v(od)=$&low fall=1 td=$&start
    meas tran f90 when v(oa)=$&high fall=1 td=$&start
    meas tran f10 when v(oa)=$&low fall=1 td=$&start
    meas tran r10 when v(oc)=$&low rise=1 td=$&start
    meas tran r90 when v(oc)=$&high rise=1 td=$&start
    meas tran l10 when v(olb)=$&low rise=1 td=$&start
    meas tran l90 when v(olb)=$&high rise=1 td=$&start
    meas tran k90 when v(ola)=$&high fall=1 td=$&start
    meas tran k10 when v(ola)=$&low fall=1 td=$&start
    let branch = 2
  else
    let gap = ra - fb
    meas tran m10 when v(oa)=$&low rise=1 td=$&start
    meas tran m50 when v(oa)=$&mid rise=1 td=$&start
    meas tran m90 when v(oa)=$&high rise=1 td=$&start
    meas tran a90 when v(oc)=$&high fall=1 td=$&start
    meas tran a10 when v(oc)=$&low fall=1 td=$&start
    meas tran f90 when v(ob)=$&high fall=1 td=$&start
    meas tran f10 when v(ob)=$&low fall=1 td=$&start
    meas tran r10 when v(od)=$&low rise=1 td=$&start
    meas tran r90 when v(od)=$&high rise=1 td=$&start
    meas tran l10 when v(ola)=$&low rise=1 td=$&start
    meas tran l90 when v(ola)=$&high rise=1 td=$&start
    meas tran k90 when v(olb)=$&high fall=1 td=$&start
    meas tran k10 when v(olb)=$&low fall=1 td=$&start
    let branch = 1
  end
  if branch = last
    let alt_errors = alt_errors + 1
  end
  let last = branch
  if gap < toff
    let toff = gap
  end
  if gap > toffmax
    let toffmax = gap
  end
  if m90 - m10 < edgemin
    let edgemin = m90 - m10
  end
  if f10 - f90 < edgemin
    let edgemin = f10 - f90
  end
  if r90 - r10 < edgemin
    let edgemin = r90 - r10
  end
  if a90 - m50 < ovl
    let ovl = a90 - m50
  end
  if l90 - l10 < edgemin
    let edgemin = l90 - l10
  end
  if k10 - k90 < edgemin
    let edgemin = k10 - k90
  end
  if l90 - l10 > lrise
    let lrise = l90 - l10
  end
  if k10 - k90 > lfall
    let lfall = k10 - k90
  end
  if m90 - m10 > mrise
    let mrise = m90 - m10
  end
  if f10 - f90 > mfall
    let mfall = f10 - f90
  end
  if a10 - start > 50e-9
    let aux_short = aux_short + 1
  else
    if a10 - a90 > afall
      let afall = a10 - a90
    end
    if a10 - a90 < edgemin
      let edgemin = a10 - a90
    end
  end
  if r90 - r10 > arise
    let arise = r90 - r10
  end
  if a10 - start > sequence
    let sequence = a10 - start
  end

  * FIRE is sampled as GAP rises
  meas tran ts when v(strobe)=$&vmid rise=1 td=$&start
  meas tran tg when v(xgen.gap)=$&vmid rise=1 td=$&start
  if tg - ts < sample
    let sample = tg - ts
  end
  let slot = slot + 1
end

meas tran iavg avg i(vdd) from=720n to=1320n
meas tran light_min min v(ola) from=720n to=1320n
meas tran light_max max v(ola) from=720n to=1320n
meas tran igenrail avg i(vgenrail) from=720n to=1320n

* delay bias start-up, from NBIAS rising to BIASSET within 1% of its value while firing
meas tran bias_set_v avg v(biasset) from=700n to=1300n
meas tran bias_peak_v max v(biasset) from=0 to=700n
meas tran nbias_on avg v(nbias) from=700n to=1300n
let nbias_half = 0.5*nbias_on
meas tran tstart when v(nbias)=$&nbias_half rise=1
let settled = 0.99*bias_set_v
meas tran tsettled when v(biasset)=$&settled rise=1

* pattern window: expected fires per slot from 1320 ns
let plan = vector(8)
let plan[0] = 0
let plan[1] = 1
let plan[2] = 0
let plan[3] = 0
let plan[4] = 1
let plan[5] = 1
let plan[6] = 0
let plan[7] = 1
let skip_errors = 0
let slot = 0
while slot < 8
  let start = 1350e-9 + slot*50e-9
  let stop = start + 18e-9
  meas tran pka max v(oa) from=$&start to=$&stop
  meas tran pkb max v(ob) from=$&start to=$&stop
  let fired = 0
  if pka > mid
    let fired = 1
    if last = 1
      let alt_errors = alt_errors + 1
    end
    let last = 1
  end
  if pkb > mid
    let fired = fired + 1
    if last = 2
      let alt_errors = alt_errors + 1
    end
    let last = 2
  end
  if fired <> plan[slot]
    let skip_errors = skip_errors + 1
  end
  let slot = slot + 1
end

* idle entry after EN falls at 1725 ns, discharge gate after DIS at 1900 ns
meas tran idle_skip max v(idle) from=1320n to=1720n
meas tran tidle when v(idle)=$&mid rise=1 td=1725n
meas tran main_idle max v(oa) from=1850n to=2000n
meas tran main_idle_b max v(ob) from=1850n to=2000n
meas tran aux_idle min v(oc) from=1850n to=2000n
meas tran aux_idle_d min v(od) from=1850n to=2000n
meas tran dischg_pre max v(dischg) from=1850n to=1895n
meas tran dischg_end find v(dischg) at=1990n

let turnoff_min_ns = toff*1e9
let turnoff_max_ns = toffmax*1e9
let overlap_ns = ovl*1e9
let main_rise_ns = mrise*1e9
let main_fall_ns = mfall*1e9
let main_light_rise_ns = lrise*1e9
let main_light_fall_ns = lfall*1e9
let aux_fall_ns = afall*1e9
let aux_rise_ns = arise*1e9
let idd_ua = -iavg*1e6
let gen_rail_ua = igenrail*1e6
let bias_start_ns = (tsettled - tstart)*1e9
let strobe_to_sample_ns = sample*1e9
let sequence_ns = sequence*1e9
let idle_delay_ns = (tidle - 1725e-9)*1e9
let idle_main_max_v = main_idle
if main_idle_b > main_idle
  let idle_main_max_v = main_idle_b
end
let idle_aux_min_v = aux_idle
if aux_idle_d < aux_idle
  let idle_aux_min_v = aux_idle_d
end
echo "turnoff_min_ns = $&turnoff_min_ns"
echo "turnoff_max_ns = $&turnoff_max_ns"
echo "overlap_ns = $&overlap_ns"
echo "main_rise_ns = $&main_rise_ns"
echo "main_fall_ns = $&main_fall_ns"
echo "main_light_rise_ns = $&main_light_rise_ns"
echo "main_light_fall_ns = $&main_light_fall_ns"
echo "main_light_min_v = $&light_min"
echo "main_light_max_v = $&light_max"
echo "aux_fall_ns = $&aux_fall_ns"
echo "aux_rise_ns = $&aux_rise_ns"
let edge_max_ns = main_rise_ns
if main_fall_ns > edge_max_ns
  let edge_max_ns = main_fall_ns
end
if main_light_rise_ns > edge_max_ns
  let edge_max_ns = main_light_rise_ns
end
if main_light_fall_ns > edge_max_ns
  let edge_max_ns = main_light_fall_ns
end
if aux_fall_ns > edge_max_ns
  let edge_max_ns = aux_fall_ns
end
if aux_rise_ns > edge_max_ns
  let edge_max_ns = aux_rise_ns
end
let edge_min_ns = edgemin*1e9
echo "edge_max_ns = $&edge_max_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "idd_ua = $&idd_ua"
echo "strobe_to_sample_ns = $&strobe_to_sample_ns"
echo "sequence_ns = $&sequence_ns"
echo "aux_unfinished_slots = $&aux_short"
echo "alternation_errors = $&alt_errors"
echo "skip_errors = $&skip_errors"
echo "idle_in_skip_v = $&idle_skip"
echo "idle_delay_ns = $&idle_delay_ns"
echo "idle_main_max_v = $&idle_main_max_v"
echo "idle_aux_min_v = $&idle_aux_min_v"
echo "dischg_before_dis_v = $&dischg_pre"
echo "dischg_v = $&dischg_end"
echo "rail_v = $&rail_v"
echo "gen_rail_ua = $&gen_rail_ua"
echo "bias_set_v = $&bias_set_v"
echo "bias_peak_v = $&bias_peak_v"
echo "bias_start_ns = $&bias_start_ns"

* delay bias loop gain with EN high, opened at BIASSENSE
* CLK is held high here, because with CLK low the operating point at slow does not converge
alter ven dc = 0
alter vclk dc = $&logic
alter lbreak = 1e9
alter cbreak = 1
ac dec 20 1k 1g
let loop = -v(biasset)/v(biassense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1k
meas ac unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=unity
let bias_pm_deg = 180 + phase_unity
let bias_unity_mhz = unity/1e6
echo "bias_loop_db = $&loop_dc_db"
echo "bias_unity_mhz = $&bias_unity_mhz"
echo "bias_pm_deg = $&bias_pm_deg"
rusage
.endc
.end
