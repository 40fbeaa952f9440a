.subckt pienar_sar VDD VSS CLK READY ONE ZERO PORN RECAL CODE4 CODE3 CODE2 CODE1 CODE0 DONE INTEG FIRE

* SENSE
Asense [CLK READY ONE ZERO PORN RECAL] [clk_d ready_d one_d zero_d porn_d recal_d] pienar_sar_sense

* LOGIC
Alogic [clk_d ready_d one_d zero_d porn_d recal_d] [code4_d code3_d code2_d code1_d code0_d done_d integ_d fire_d]
+ pienar_sar_logic

* DRIVE
Adrive [code4_d code3_d code2_d code1_d code0_d done_d integ_d fire_d]
+ [CODE4 CODE3 CODE2 CODE1 CODE0 DONE INTEG FIRE] pienar_sar_drive

* MODELS
* XSPICE gives every bridge and the model 1 ns unless told otherwise. The model's
* 100 ps leaves d_cosim a timestep truncation of 33 ps, because at 10 ps ngspice
* stepped a few ps behind the logic's time after some clock edges.
.model pienar_sar_sense adc_bridge (in_low=0.3 in_high=0.45 rise_delay=10p fall_delay=10p)
.model pienar_sar_logic d_cosim (simulation="$ROOT/build/sar/pienar_sar_cosim.so" delay=100p)
.model pienar_sar_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

.ends pienar_sar
