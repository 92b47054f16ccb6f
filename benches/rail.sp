cp_rail loop gain, quiescent current and enable ramp
* supply, reference and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference referencesource 0 1.0
rreference referencesource vref 10k
vbiassupply biassupply 0 {vdd}
ibias biassupply nbias 2u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* idle through a kit inverter
vidleb idleb 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd})
xidle idle idleb vdd 0 sg13g2_inv_1

* loop break at the sense pin, closed for the transient and opened above a few mHz for the loop gain
xdut vdd vref nbias idle vrail sense 0 cp_rail
lbreak vrail sense 1n
cbreak sense inject 1e-18
vinject inject 0 dc 0 ac 1

* drivers at rest as the rail's own load, and their average current while firing
xdriverA low da vrail 0 cp_driver
xdriverB low db vrail 0 cp_driver
xdriverC high dc vrail 0 cp_driver_aux
xdriverD high dd vrail 0 cp_driver_aux
vlow low 0 0
vhigh high 0 {vdd}
iload vrail 0 0

.control
set num_threads=1

* quiescent current and enable ramp from idle
tran 1n 6u
meas tran iq avg i(vsupply) from=5u to=6u
meas tran vrail_v avg v(vrail) from=5u to=6u
meas tran ramp_end when v(vrail)=0.9 rise=1
let iq_ua = -iq*1e6
let ramp_ns = (ramp_end - 0.5u)*1e9
print iq_ua vrail_v ramp_ns

* light load: bleed and drivers at rest
let supply_v = v(vdd)[0]
alter vidleb dc = $&supply_v
alter lbreak = 1e9
alter cbreak = 1
ac dec 20 1k 1g
let loop = -v(vrail)/v(sense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_light when loop_db=0 fall=1
meas ac phase_light find loop_phase at=unity_light
let pm_light_deg = 180 + phase_light
let unity_light_mhz = unity_light/1e6
print pm_light_deg unity_light_mhz
set pm_light = "$&pm_light_deg"

* full load: the drivers' average current with every slot firing
alter iload dc = 80u
ac dec 20 1k 1g
let loop = -v(vrail)/v(sense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_full when loop_db=0 fall=1
meas ac phase_full find loop_phase at=unity_full
let pm_full_deg = 180 + phase_full
let unity_full_mhz = unity_full/1e6
print pm_full_deg unity_full_mhz

let phase_margin_deg = $pm_light
if pm_full_deg < phase_margin_deg
  let phase_margin_deg = pm_full_deg
end
print phase_margin_deg
rusage
.endc
.end
