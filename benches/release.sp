Lunboost divider and comparator at the re-enable after a discharge

VSUP vsup 0 {vdd}
RSUP vsup vdd 1

VREFS vref_src 0 1.0
RREF vref_src vref 10k

VREQ request 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 20.5u 0 20.501u {vdd})
XREQ dischg request vdd 0 sg13g2_inv_1

VIDL idle_drive 0 PWL(0 0 20.6u 0 20.601u {vdd})
XIDL idle idle_drive vdd 0 sg13g2_inv_1

VSTB strobe_src 0 PULSE({vdd} 0 20.02u 1n 1n 4n 50n)
RSTB strobe_src strobe_b 50
XSTB strobe strobe_b idle vdd 0 sg13g2_nor2_2

VPUMP pump 0 PWL(0 4.0 0.5u 4.0 6.5u 0 20.7u 0 26.2u 4.4)
RPUMP pump vout 20k
XLOAD1 vout 0 cap_cmim w=57.735e-6 l=57.735e-6
XLOAD2 vout 0 cap_cmim w=57.735e-6 l=57.735e-6
XLOAD3 vout 0 cap_cmim w=57.735e-6 l=57.735e-6
XLOAD4 vout 0 cap_cmim w=57.735e-6 l=57.735e-6

XDIV vout t3 t2 fb 0 cp_divider
XDIS vout t3 t2 fb dischg vdd 0 cp_discharge
XBIAS vdd idle nbias pbias 0 cp_bias
XCMP vref fb strobe nbias idle vdd fire 0 cp_comparator
XFIRE fire_b fire vdd 0 sg13g2_inv_1

.ic v(fire)=0 v(xcmp.fireb)={vdd}

.control
set num_threads=1
save vout fb t2 t3 fire strobe dischg idle nbias
tran 2n 26.3u

let vhalf = 0.5*vecmax(v(dischg))
meas tran t_release when v(dischg)=$&vhalf fall=1
meas tran t_strobe when v(strobe)=$&vhalf rise=1 td=$&t_release
meas tran fb_strobe find v(fb) at=$&t_strobe
meas tran vout_strobe find v(vout) at=$&t_strobe
let fb_error_mv = (fb_strobe - vout_strobe/4)*1e3

meas tran t_trip when v(fire)=$&vhalf fall=1 td=$&t_release
meas tran trip_vout_v find v(vout) at=$&t_trip
let trip_delay_us = (t_trip - t_release)*1e6

print fb_error_mv
print trip_vout_v
print trip_delay_us
rusage
.endc
.end
