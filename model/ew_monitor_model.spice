* Verilog-A monitor in place of the analog blocks, with ew_cal in d_cosim and the logic's ports named as in ew_monitor

* The compiled logic is linked into the run folder under this plain name, because ngspice lowers the
* case of a path in sim_args.
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["ew_cal_cosim.vvp"]

.subckt ew_monitor_model VDD VSS VREF CLK RESET_N
Nanalog VDD VSS VREF RESET_N POR_N CMP D0 D1 D2 D3 D4 CAL CAL_DONE WAIT ew_monitor_card
Ain [CLK POR_N CMP] [clk_d por_d cmp_d] ew_to_logic
.model ew_to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.3n fall_delay=0.3n
Acal [clk_d por_d cmp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d wait_d] ew_cal_logic
Aout [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d wait_d] [D4 D3 D2 D1 D0 CAL CAL_DONE WAIT]
+ ew_from_logic
.model ew_from_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=0.2n t_fall=0.2n
.ends ew_monitor_model
