Lunboost sequencer, gate level in Icarus through d_cosim, driven and loaded by kit cells

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include lunboost_seq_cosim.spice
.param vdd=1.2
.temp 27

* the image is built by make cosim, and ngspice runs in its folder
.model lunboost_seq_vvp d_cosim simulation="ivlng" sim_args=["lunboost_seq_cosim.vvp"]

VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* 10 MHz clock through 50 Ohm with 1 ns edges
VCLK clk_src 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
RCLK clk_src clk 50

* requests and FIRE from kit inverters, so each source is inverted
VRST reset_src 0 PWL(0 {vdd} 300n {vdd} 301n 0)
XRST rst_n reset_src vdd 0 sg13g2_inv_1
VEN enable_src 0 PWL(0 {vdd} 500n {vdd} 501n 0)
XEN enable enable_src vdd 0 sg13g2_inv_1
VDIS discharge_src 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
XDIS discharge discharge_src vdd 0 sg13g2_inv_1
VFIRE fire_src 0 PWL(0 {vdd} 1.5u {vdd} 1.501u 0 3u 0 3.001u {vdd} 26u {vdd} 26.001u 0 27u 0 27.001u {vdd})
XFIRE fire fire_src vdd 0 sg13g2_inv_1

* IDLE stands in for the phase generator, which goes idle once EN falls
XIDLE idle en vdd 0 sg13g2_inv_1

xseq clk rst_n enable discharge fire idle en dis ready discharging vdd 0 lunboost_seq_cosim

* loads: the phase generator's request gate and wiring
XLOADEN en_load en vdd 0 sg13g2_inv_1
XLOADDIS dis_load dis vdd 0 sg13g2_inv_1
XLOADREADY ready_load ready vdd 0 sg13g2_inv_1
CEN en 0 10f
CDIS dis 0 10f
CREADY ready 0 20f
CFLAG discharging 0 20f

.control
set num_threads=1
save clk rst_n enable discharge fire idle en dis ready discharging
tran 1n 29u

meas tran en_rise_us when v(en)=0.6 rise=1
meas tran ready_rise_us when v(ready)=0.6 rise=1
meas tran ready_fall_us when v(ready)=0.6 fall=1
meas tran dis_rise_us when v(dis)=0.6 rise=1
meas tran dis_fall_us when v(dis)=0.6 fall=1
meas tran flag_fall_us when v(discharging)=0.6 fall=1
meas tran en_again_us when v(en)=0.6 rise=2
meas tran ready_again_us when v(ready)=0.6 rise=2
let dis_high_us = (dis_fall_us - dis_rise_us)*1e6
let en_rise_us = en_rise_us*1e6
let ready_rise_us = ready_rise_us*1e6
let ready_fall_us = ready_fall_us*1e6
let dis_rise_us = dis_rise_us*1e6
let en_again_us = en_again_us*1e6
let ready_again_us = ready_again_us*1e6
print en_rise_us ready_rise_us ready_fall_us dis_rise_us dis_high_us en_again_us ready_again_us
rusage
.endc
.end
