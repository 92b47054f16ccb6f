Lunboost comparator offset and divider ratio referred to VOUT

VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* bias device of the bias cell, 2 uA
IBIAS vdd nbias 2u
XMBIAS nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1

VREFS vref_src 0 1.0
RREF vref_src vref 10k

VSTB strobe_src 0 PULSE(0 {vdd} 20n 1n 1n 4n 50n)
RSTB strobe_src strobe 50

VIDL idle_drive 0 {vdd}
XIDL idle idle_drive vdd 0 sg13g2_inv_1

* VOUT held for the ratio, then ramped so FB moves 0.5 mV per strobe from 0.97 to 1.03 V
VOUT vout 0 PWL(0 3.88 500n 3.88 6.5u 4.12)
XDIV vout t3 t2 fb 0 cp_divider
VDIS dis_drive 0 {vdd}
XDISDRV dischg dis_drive vdd 0 sg13g2_inv_1
XDIS vout t3 t2 fb dischg vdd 0 cp_discharge

XCMP vref fb strobe nbias idle vdd fire 0 cp_comparator
XLOAD fire_b fire vdd 0 sg13g2_inv_1

.control
set num_threads=1
save fire fb vout strobe
tran 0.5n 6.5u

* DC ratio from the operating point, held until the ramp starts
meas tran fb_hold find v(fb) at=400n
let ratio = fb_hold/3.88
if abs(ratio - 0.25) > 0.01
  echo divider ratio out of range, the operating point failed
  quit
end
let ratio_error_ppm = (ratio/0.25 - 1)*1e6

* FIRE falls at the first strobe with FB above the trip point
let vhalf = 0.5*vecmax(v(strobe))
meas tran t_trip when v(fire)=$&vhalf fall=last
meas tran fb_trip find v(fb) at=$&t_trip
let offset_mv = (fb_trip - 1.0)*1e3
let vout_shift_mv = ((1.0 + fb_trip - 1.0)/ratio - 1.0/0.25)*1e3

print offset_mv
print ratio_error_ppm
print vout_shift_mv
rusage
.endc
.end
