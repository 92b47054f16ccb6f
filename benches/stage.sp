Lunboost one pump stage with its isolation box, in the rise and in regulation

* one stage of cp_core, with the isolbox in place of CR and ammeters in every bulk and well tie
* keep cs_side equal to the Cs of cp_core
.param cs_side=7u
.subckt stage DA DB DC DD SIN SOUT VSS
xmna a b sin pwa sg13_lv_nmos w=8u l=0.13u ng=4
xmnb b a sin pwb sg13_lv_nmos w=8u l=0.13u ng=4
xmpa a ca sout nwa sg13_lv_pmos w=12u l=0.13u ng=6
xmpb b cb sout nwb sg13_lv_pmos w=12u l=0.13u ng=6
xmca ca a sout nca sg13_lv_pmos w=0.5u l=0.13u ng=1
xmcb cb b sout ncb sg13_lv_pmos w=0.5u l=0.13u ng=1
xmcxa ca cb sout nca sg13_lv_pmos w=0.5u l=0.13u ng=1
xmcxb cb ca sout ncb sg13_lv_pmos w=0.5u l=0.13u ng=1
xca a DA cap_cmim w=41.2e-6 l=41.2e-6
xcb b DB cap_cmim w=41.2e-6 l=41.2e-6
xcsa ca DC cap_cmim w={cs_side} l={cs_side}
xcsb cb DD cap_cmim w={cs_side} l={cs_side}
xiso pwi ring VSS isolbox l=10u w=16u
xwda DA VSS cparasitic c=20f
xwdb DB VSS cparasitic c=20f
xwdc DC VSS cparasitic c=2f
xwdd DD VSS cparasitic c=2f
xwa a VSS cparasitic c=12f
xwb b VSS cparasitic c=12f
xwca ca VSS cparasitic c=5f
xwcb cb VSS cparasitic c=5f

xwout SOUT VSS cparasitic c=40f

* bulk and well ammeters
vpwa SIN pwa 0
vpwb SIN pwb 0
vpwi SIN pwi 0
vnwa SOUT nwa 0
vnwb SOUT nwb 0
vnca SOUT nca 0
vncb SOUT ncb 0
vring SIN ring 0
.ends stage

* phases on a 1.0 V rail, one slot per branch in each 100 ns period
* slot A: aux D returns at 0, B falls at 3 ns, A rises at 8.5 ns, aux C falls at 10.2 ns
* a floating pumped node leaves only tens of fF on the driver, so the ramp itself sets the edge
vpa pa 0 pulse(0 1.0 8.5n 3n 3n 41.5n 100n)
vpb pb 0 pulse(0 1.0 58.5n 3n 3n 41.5n 100n)
vpc pc 0 pulse(1.0 0 10.2n 3n 3n 36.8n 100n)
vpd pd 0 pulse(1.0 0 60.2n 3n 3n 36.8n 100n)

* driver output resistance, five stages' share of cp_driver and cp_driver_aux
.param rmain=300 raux=10k

* first stage at enable, no step
rstarta pa da_start {rmain}
rstartb pb db_start {rmain}
rstartc pc dc_start {raux}
rstartd pd dd_start {raux}
xstart da_start db_start dc_start dd_start sin_start sout_start 0 stage
vinstart hin_start sin_start 0
voutstart sout_start hout_start 0
vhinstart hin_start_src 0 {vdd}
rhinstart hin_start_src hin_start 100k
chinstart hin_start 0 10n
vhoutstart hout_start_src 0 {vdd}
rhoutstart hout_start_src hout_start 100k
choutstart hout_start 0 10n

* stage in the rise, 0.2 V step
rrisea pa da_rise {rmain}
rriseb pb db_rise {rmain}
rrisec pc dc_rise {raux}
rrised pd dd_rise {raux}
xrise da_rise db_rise dc_rise dd_rise sin_rise sout_rise 0 stage
vinrise hin_rise sin_rise 0
voutrise sout_rise hout_rise 0
vhinrise hin_rise_src 0 {vdd}
rhinrise hin_rise_src hin_rise 100k
chinrise hin_rise 0 10n
vhoutrise hout_rise_src 0 {vdd + 0.2}
rhoutrise hout_rise_src hout_rise 100k
choutrise hout_rise 0 10n

* last stage in regulation at 4.0 V
rrega pa da_reg {rmain}
rregb pb db_reg {rmain}
rregc pc dc_reg {raux}
rregd pd dd_reg {raux}
xreg da_reg db_reg dc_reg dd_reg sin_reg sout_reg 0 stage
vinreg hin_reg sin_reg 0
voutreg sout_reg hout_reg 0
vhinreg hin_reg_src 0 {vdd + 4*(4.0 - vdd)/5}
rhinreg hin_reg_src hin_reg 100k
chinreg hin_reg 0 10n
vhoutreg hout_reg_src 0 4.0
rhoutreg hout_reg_src hout_reg 100k
choutreg hout_reg 0 10n

.control
set num_threads=1
save xstart.pwi xstart.ring xrise.pwi xrise.ring xreg.pwi xreg.ring
+ da_start db_start dc_start dd_start sin_start sout_start xstart.a xstart.b xstart.ca xstart.cb
+ da_rise db_rise dc_rise dd_rise sin_rise sout_rise xrise.a xrise.b xrise.ca xrise.cb
+ da_reg db_reg dc_reg dd_reg sin_reg sout_reg xreg.a xreg.b xreg.ca xreg.cb
+ v.xrise.vpwa#branch v.xrise.vpwb#branch v.xrise.vpwi#branch v.xrise.vring#branch
+ v.xrise.vnwa#branch v.xrise.vnwb#branch v.xrise.vnca#branch v.xrise.vncb#branch
+ v.xreg.vpwa#branch v.xreg.vpwb#branch v.xreg.vpwi#branch v.xreg.vring#branch
+ v.xreg.vnwa#branch v.xreg.vnwb#branch v.xreg.vnca#branch v.xreg.vncb#branch
+ v.xstart.vpwa#branch v.xstart.vpwb#branch v.xstart.vpwi#branch v.xstart.vring#branch
+ v.xstart.vnwa#branch v.xstart.vnwb#branch v.xstart.vnca#branch v.xstart.vncb#branch
+ voutstart#branch vinstart#branch voutrise#branch voutreg#branch vinrise#branch vinreg#branch
tran 0.05n 600n
write stage.raw

* last period: slot A from 500 ns, slot B from 550 ns
let from = 500e-9
let to = 600e-9
let settle = 200e-9
foreach case start rise reg
  let a = v(x{$case}.a)
  let b = v(x{$case}.b)
  let ca = v(x{$case}.ca)
  let cb = v(x{$case}.cb)
  let sin = v(sin_{$case})
  let sout = v(sout_{$case})

  * kick across each auxiliary fall
  meas tran ca0 find ca at=510.1n
  meas tran ca1 find ca at=516n
  meas tran dc0 find v(dc_{$case}) at=510.1n
  meas tran dc1 find v(dc_{$case}) at=516n
  meas tran cb0 find cb at=560.1n
  meas tran cb1 find cb at=566n
  meas tran dd0 find v(dd_{$case}) at=560.1n
  meas tran dd1 find v(dd_{$case}) at=566n
  let kick_a = (ca0 - ca1)/(dc0 - dc1)
  let kick_b = (cb0 - cb1)/(dd0 - dd1)
  meas tran sout_kick find sout at=516n
  let overdrive_a = sout_kick - ca1
  echo "kick_ratio_a = $&kick_a"
  echo "kick_ratio_b = $&kick_b"
  echo "kick_ratio_a_$case = $&kick_a"
  echo "kick_ratio_b_$case = $&kick_b"
  echo "gate_drive_a_{$case}_v = $&overdrive_a"

  * forward bias of the drain junctions, the PWell to ring and the ring to substrate
  let pwell = sin - a
  let pwellb = sin - b
  let nwell = a - sout
  let nwellb = b - sout
  let nwellc = ca - sout
  let nwelld = cb - sout
  let ring = v(x{$case}.pwi) - v(x{$case}.ring)
  let substrate = -v(x{$case}.ring)
  meas tran fpa max pwell from=$&settle to=$&to
  meas tran fpb max pwellb from=$&settle to=$&to
  meas tran fna max nwell from=$&settle to=$&to
  meas tran fnb max nwellb from=$&settle to=$&to
  meas tran fnc max nwellc from=$&settle to=$&to
  meas tran fnd max nwelld from=$&settle to=$&to
  meas tran fring max ring from=$&settle to=$&to
  meas tran fsub max substrate from=$&settle to=$&to
  let fpw = fpa
  if fpb > fpw
    let fpw = fpb
  end
  let fnw = fna
  if fnb > fnw
    let fnw = fnb
  end
  let faux = fnc
  if fnd > faux
    let faux = fnd
  end
  let fwell = fpw
  if fnw > fwell
    let fwell = fnw
  end
  if faux > fwell
    let fwell = faux
  end
  if fring > fwell
    let fwell = fring
  end
  echo "well_forward_v = $&fwell"
  echo "well_forward_pwell_{$case}_v = $&fpw"
  echo "well_forward_nwell_{$case}_v = $&fnw"
  echo "well_forward_aux_{$case}_v = $&faux"
  echo "well_forward_ring_{$case}_v = $&fring"
  echo "well_forward_substrate_{$case}_v = $&fsub"

  * time above 0.5 V forward in one period
  let over = (pwell gt 0.5) + (pwellb gt 0.5) + (nwell gt 0.5) + (nwellb gt 0.5)
  meas tran tover integ over from=$&from to=$&to
  let over_ns = tover*1e9
  echo "forward_over_half_{$case}_ns = $&over_ns"

  * charge per period: net bulk charge is conduction only, since the junction capacitance returns its charge
  let ipw = v.x{$case}.vpwa#branch + v.x{$case}.vpwb#branch
  let inw = -(v.x{$case}.vnwa#branch + v.x{$case}.vnwb#branch + v.x{$case}.vnca#branch + v.x{$case}.vncb#branch)
  let iiso = v.x{$case}.vpwi#branch
  let iring = v.x{$case}.vring#branch
  let iout = vout{$case}#branch
  let iin = vin{$case}#branch
  meas tran qpw integ ipw from=$&from to=$&to
  meas tran qnw integ inw from=$&from to=$&to
  meas tran qiso integ iiso from=$&from to=$&to
  meas tran qring integ iring from=$&from to=$&to
  meas tran qout integ iout from=$&from to=$&to
  meas tran qin integ iin from=$&from to=$&to
  let qpw_fc = qpw*1e15
  let qnw_fc = qnw*1e15
  let qiso_fc = qiso*1e15
  let qring_fc = qring*1e15
  let qout_pc = qout*1e12
  let qin_pc = qin*1e12
  let loss = 100*(abs(qpw) + abs(qnw) + abs(qiso) + abs(qring))/qout
  echo "charge_out_{$case}_pc = $&qout_pc"
  echo "charge_in_{$case}_pc = $&qin_pc"
  echo "charge_pwell_{$case}_fc = $&qpw_fc"
  echo "charge_nwell_{$case}_fc = $&qnw_fc"
  echo "charge_isolbox_{$case}_fc = $&qiso_fc"
  echo "charge_ring_{$case}_fc = $&qring_fc"
  echo "junction_loss_pct = $&loss"
  echo "junction_loss_{$case}_pct = $&loss"

  * largest terminal pair of each device
  let ab = abs(a - b)
  let asin = abs(a - sin)
  let bsin = abs(b - sin)
  let aca = abs(a - ca)
  let asout = abs(a - sout)
  let casout = abs(ca - sout)
  let bcb = abs(b - cb)
  let bsout = abs(b - sout)
  let cbsout = abs(cb - sout)
  meas tran v1 max ab from=$&settle to=$&to
  meas tran v2 max asin from=$&settle to=$&to
  meas tran v3 max bsin from=$&settle to=$&to
  meas tran v4 max aca from=$&settle to=$&to
  meas tran v5 max asout from=$&settle to=$&to
  meas tran v6 max casout from=$&settle to=$&to
  meas tran v7 max bcb from=$&settle to=$&to
  meas tran v8 max bsout from=$&settle to=$&to
  meas tran v9 max cbsout from=$&settle to=$&to
  let vmn = v1
  if v2 > vmn
    let vmn = v2
  end
  if v3 > vmn
    let vmn = v3
  end
  * mp and mc of a branch share their three nets
  let vmp = v4
  if v5 > vmp
    let vmp = v5
  end
  if v6 > vmp
    let vmp = v6
  end
  if v7 > vmp
    let vmp = v7
  end
  if v8 > vmp
    let vmp = v8
  end
  if v9 > vmp
    let vmp = v9
  end
  let vmax = vmn
  if vmp > vmax
    let vmax = vmp
  end
  echo "stage_vmax_v = $&vmax"
  echo "stage_vmax_mn_{$case}_v = $&vmn"
  echo "stage_vmax_mp_{$case}_v = $&vmp"
end

* drive edges, 10 to 90%
meas tran main10 when v(da_reg)=0.1 rise=1 td=500n
meas tran main90 when v(da_reg)=0.9 rise=1 td=500n
meas tran aux90 when v(dc_reg)=0.9 fall=1 td=500n
meas tran aux10 when v(dc_reg)=0.1 fall=1 td=500n
let main_edge_ns = (main90 - main10)*1e9
let aux_edge_ns = (aux10 - aux90)*1e9
echo "main_edge_ns = $&main_edge_ns"
echo "aux_edge_ns = $&aux_edge_ns"
rusage
.endc
.end
