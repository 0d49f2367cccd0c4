* Verilog-A monitor in place of the analog blocks, with ew_cal in d_cosim and the logic's ports named as in ew_monitor

* The compiled logic is linked into the run folder under this plain name, because ngspice lowers the
* case of a path in sim_args.
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["ew_cal_cosim.vvp"]

.subckt ew_monitor_model VDD VSS VREF CLK RESET_N VPA PA_EN PA_SEL2 PA_SEL1 PA_SEL0 PA_RESET_N
Nanalog VDD VSS VREF RESET_N POR_N CMP D0 D1 D2 D3 D4 CAL CAL_DONE WAIT
+ VPA PA_EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 E0 E1 E2 E3 E4 CAL2 CAL2_DONE CMP2 PA_RESET_N ew_monitor_card

* logic
Ain [CLK POR_N CMP RESET_N PA_EN CMP2 PA_SEL2 PA_SEL1 PA_SEL0]
+ [clk_d por_d cmp_d reset_d pa_en_d cmp2_d pa_sel2_d pa_sel1_d pa_sel0_d] ew_to_logic
.model ew_to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.3n fall_delay=0.3n
Acal [clk_d por_d cmp_d reset_d pa_en_d cmp2_d pa_sel2_d pa_sel1_d pa_sel0_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d wait_d
+ trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d cal2_d cal2_done_d
+ tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d] ew_cal_logic
Aout [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d wait_d
+ trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d cal2_d cal2_done_d
+ tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d]
+ [D4 D3 D2 D1 D0 CAL CAL_DONE WAIT E4 E3 E2 E1 E0 CAL2 CAL2_DONE SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0]
+ ew_from_logic
.model ew_from_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=0.2n t_fall=0.2n
.ends ew_monitor_model
