Lunboost comparator offset, resolution time and supply current

* supplies, comparator on its own branch
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VLOG vlog_src 0 {vdd}
RLOG vlog_src vlog 1

* bias device of the bias cell, 2 uA
IBIAS vlog nbias 2u
XMBIAS nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1

* reference through its source impedance
VREFS vref_src 0 1.0
RREF vref_src vref 10k

* strobe at every clock edge, 20 MHz, 4 ns high, gated by IDLE through a kit NOR2 as in cp_phasegen
VSTB strobe_src 0 PULSE({vdd} 0 20n 1n 1n 4n 50n)
RSTB strobe_src strobe_b 50
XSTB strobe strobe_b idle vlog 0 sg13g2_nor2_2

* IDLE low until 5 us, then high to check that the preamp and the strobe stop
VIDL idle_drive 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
XIDL idle idle_drive vlog 0 sg13g2_inv_1

* FB from the divider with the stack gates on its taps, stack off
VOUT vout 0 PWL(0 4.02 300n 4.02 301n 3.98 400n 3.98 401n 4.02 600n 4.02 600.001n 3.96 4.6u 4.04)
XDIV vout t3 t2 fb 0 cp_divider
VDIS dis_drive 0 {vdd}
XDISDRV dischg dis_drive vlog 0 sg13g2_inv_1
XDIS vout t3 t2 fb dischg vlog 0 cp_discharge

XCMP vref fb strobe nbias idle vdd fire 0 cp_comparator
XLOAD fire_b fire vlog 0 sg13g2_inv_1

.control
set num_threads=1
save fire fb vref strobe idle vsup#branch xcmp.o2a xcmp.o2b
tran 0.25n 6u

let vhalf = 0.5*vecmax(v(strobe))

* resolution at 5 mV overdrive, both directions
meas tran resolve_up trig v(strobe) val=$&vhalf td=310n rise=1 targ v(fire) val=$&vhalf td=310n rise=1
meas tran resolve_down trig v(strobe) val=$&vhalf td=410n rise=1 targ v(fire) val=$&vhalf td=410n fall=1
let resolve_ns = resolve_up*1e9
if resolve_down > resolve_up
  let resolve_ns = resolve_down*1e9
end

* preamp gain from the settled outputs just before the strobes at 370 and 470 ns
let split = v(xcmp.o2b) - v(xcmp.o2a)
meas tran split_low find split at=368n
meas tran split_high find split at=468n
meas tran fb_low find v(fb) at=368n
meas tran fb_high find v(fb) at=468n
let preamp_gain = (split_low - split_high)/(fb_high - fb_low)

* divider tracking, 68 ns after a 40 mV VOUT step
let fb_step_error_pct = ((fb_high - fb_low)/(0.25*0.04) - 1)*100

* slow FB ramp, 0.25 mV per strobe
meas tran t_trip when v(fire)=$&vhalf td=700n fall=1
meas tran fb_trip find v(fb) at=$&t_trip
let offset_mv = (fb_trip - 1.0)*1e3

let idd = -vsup#branch*1e6
meas tran iq_ua avg idd from=1u to=4.6u
meas tran iq_idle_ua avg idd from=5.5u to=6u

print offset_mv
print resolve_ns
print iq_ua
print iq_idle_ua
print preamp_gain
print fb_step_error_pct
rusage
.endc
.end
