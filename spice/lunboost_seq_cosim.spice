* gate-level sequencer, simulated by Icarus through d_cosim
* the calling deck defines the model lunboost_seq_vvp (d_cosim, simulation="ivlng") and .param vdd
.subckt lunboost_seq_cosim CLK RST_N ENABLE DISCHARGE FIRE IDLE EN DIS READY DISCHARGING VDD VSS

* input pins, a kit buffer each, so that every driver sees a gate
xinClk clk_b CLK VDD VSS sg13g2_buf_1
xinReset reset_b RST_N VDD VSS sg13g2_buf_1
xinEnable enable_b ENABLE VDD VSS sg13g2_buf_1
xinDischarge discharge_b DISCHARGE VDD VSS sg13g2_buf_1
xinFire fire_b FIRE VDD VSS sg13g2_buf_1
xinIdle idle_b IDLE VDD VSS sg13g2_buf_1

* one input vector and one output vector, in the wrapper's bit order
abridgeIn [clk_b reset_b enable_b discharge_b fire_b idle_b] [clk_d reset_d enable_d discharge_d fire_d idle_d] lunboost_seq_adc
adut [clk_d reset_d enable_d discharge_d fire_d idle_d] [en_d dis_d ready_d flag_d] lunboost_seq_vvp
abridgeOut [en_d dis_d ready_d flag_d] [en_b dis_b ready_b flag_b] lunboost_seq_dac

* output pins driven by kit buffers on VDD
xoutEn EN en_b VDD VSS sg13g2_buf_2
xoutDis DIS dis_b VDD VSS sg13g2_buf_2
xoutReady READY ready_b VDD VSS sg13g2_buf_2
xoutFlag DISCHARGING flag_b VDD VSS sg13g2_buf_2

.model lunboost_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model lunboost_seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends lunboost_seq_cosim
