cp_rail regulation, idle hold, pulsed driver load and loop gain
* supply, reference and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference referencesource 0 1.0
rreference referencesource vref 10k
vbiassupply biassupply 0 {vdd}
ibias biassupply nbias dc 2u pwl(0 2u 1.5u 2u 1.51u 0 7.5u 0 7.51u 2u)
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1

* NBIAS clamped to VSS in idle, as cp_bias does
xbiasoff nbias idle 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

* idle from 1.5 to 7.5 us through a kit inverter
vlogic logic 0 {vdd}
vidleb idleb 0 dc {vdd} pwl(0 {vdd} 1.5u {vdd} 1.501u 0 7.5u 0 7.501u {vdd})
xidle idle idleb logic 0 sg13g2_inv_1

* loop break at the sense pin, closed for the transient and opened above a few mHz for the loop gain
xdut vdd vref nbias idle vrail sense 0 cp_rail
lbreak vrail sense 1n
cbreak sense inject 1e-18
vinject inject 0 dc 0 ac 1

* every slot fires from 7.85 to 10.85 us, 350 ns after IDLE falls, with the edges in the phase generator's order
.param t0=7.85u
vwindow window 0 dc 0 pwl(0 0 7.8u 0 7.8005u {vdd} 10.852u {vdd} 10.8525u 0)
vphasea phasea 0 dc 0 pulse(0 {vdd} {t0+4n} 0.5n 0.5n 47n 100n)
vphaseb phaseb 0 dc 0 pulse(0 {vdd} {t0+54n} 0.5n 0.5n 47n 100n)
vphasec phasec 0 dc 0 pulse(0 {vdd} {t0+5.5n} 0.5n 0.5n 45n 100n)
vphased phased 0 dc 0 pulse(0 {vdd} {t0+55.5n} 0.5n 0.5n 45n 100n)
xgatea pa_b phasea window logic 0 sg13g2_nand2_1
xgateb pb_b phaseb window logic 0 sg13g2_nand2_1
xphasea pa pa_b logic 0 sg13g2_inv_1
xphaseb pb pb_b logic 0 sg13g2_inv_1
xphasec pc phasec window logic 0 sg13g2_nand2_1
xphased pd phased window logic 0 sg13g2_nand2_1

* drivers on the rail through an ammeter, loaded as in the core
vdrivers vrail driverrail 0
xdriverA pa da driverrail 0 cp_driver
xdriverB pb db driverrail 0 cp_driver
xdriverC pc dc driverrail 0 cp_driver_aux
xdriverD pd dd driverrail 0 cp_driver_aux
xloadA1 da 0 cap_cmim w=64.5u l=64.5u
xloadA2 da 0 cap_cmim w=64.5u l=64.5u
xloadB1 db 0 cap_cmim w=64.5u l=64.5u
xloadB2 db 0 cap_cmim w=64.5u l=64.5u
xloadC dc 0 cap_cmim w=18.3u l=18.3u
xloadD dd 0 cap_cmim w=18.3u l=18.3u

* the drivers draw C VRAIL per edge, so on average they load the rail as a resistor
rload vrail 0 1e12

.control
set num_threads=1
save vdd sense vrail vref idle nbias da db dc dd i(vsupply) i(vdrivers)
tran 0.1n 12u 0 0.25n

* at rest in regulation
meas tran iq avg i(vsupply) from=1u to=1.5u
meas tran vrail_v avg v(vrail) from=1u to=1.5u
meas tran vref_v avg v(vref) from=1u to=1.5u
let iq_ua = -iq*1e6
let offset_mv = (vrail_v - vref_v)*1e3
print iq_ua vrail_v offset_mv

* idle with NBIAS off
meas tran idle_iq avg i(vsupply) from=7u to=7.5u
meas tran vrail_idle_v avg v(vrail) from=7.4u to=7.5u
meas tran idle_low min v(vrail) from=1.5u to=7.5u
meas tran idle_high max v(vrail) from=1.5u to=7.5u
meas tran aux_idle_v min v(dc) from=1.5u to=7.5u
let idle_iq_ua = -idle_iq*1e6
let idle_dev_mv = 1e3*max(abs(idle_low - vref_v), abs(idle_high - vref_v))
print idle_iq_ua vrail_idle_v idle_dev_mv aux_idle_v

* enable: last time VRAIL is more than 10 mV from VREF before the first slot
let late = (time gt 7.5u) * (time lt 7.85u) * (abs(v(vrail) - vref_v) gt 0.01)
let ramp_ns = 1e9*(vecmax(late*time) - 7.5u)
if ramp_ns < 0
  let ramp_ns = 0
end
print ramp_ns

* every slot firing, then released
meas tran vrail_min_v min v(vrail) from=7.85u to=10.85u
meas tran vrail_fire_v avg v(vrail) from=9.85u to=10.85u
meas tran idrivers avg i(vdrivers) from=9.85u to=10.85u
meas tran ifire avg i(vsupply) from=9.85u to=10.85u
meas tran vrail_release_v max v(vrail) from=10.85u to=12u
meas tran vrail_end_v avg v(vrail) from=11.9u to=12u
let driver_ua = idrivers*1e6
let fire_idd_ua = -ifire*1e6
let release_mv = (vrail_release_v - vref_v)*1e3
print vrail_min_v vrail_fire_v driver_ua fire_idd_ua vrail_release_v release_mv vrail_end_v

* the drivers' equivalent resistance while firing
let full_load = vrail_fire_v/idrivers
set full = "$&full_load"

* light load: drivers at rest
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

* full load: the drivers' average while every slot fires
alter rload = $full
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
