* Eupnea-Watch top level

* The calibration logic is the d_cosim model ew_cal_logic, which each testbench defines with the compiled
* Icarus image that it runs (the product logic alone, or wrapped with a testbench override).
.subckt ew_monitor VDD VSS VREF CLK RESET_N

* bias and divider
Xbias VDD VSS VBN VBP VCN VCP ew_bias
Xdivider VDD VSS TAP_FALL VTAP ew_divider

* comparator
Xcore VDD VSS VTAP VREF CAL VBN VBP VCN VCP D0 D1 D2 D3 D4 OUT ew_core
Xstage2 VDD VSS OUT VBP CMP ew_stage2

* reset hold
Xhold VDD VSS VBP CMP CAL_DONE WAIT POR_N RESET_N TAP_FALL ew_hold

* logic inputs through kit buffers
Xbuf_clk CLK VSS VSS VDD VDD CLK_BUF sky130_fd_sc_hd__buf_1
Xbuf_por POR_N VSS VSS VDD VDD POR_BUF sky130_fd_sc_hd__buf_1
Xbuf_cmp CMP VSS VSS VDD VDD CMP_BUF sky130_fd_sc_hd__buf_1
Ain [CLK_BUF POR_BUF CMP_BUF] [clk_d por_d cmp_d] ew_to_logic
.model ew_to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.3n fall_delay=0.3n

* calibration logic
Acal [clk_d por_d cmp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d wait_d] ew_cal_logic

* logic outputs through kit buffers
* The bridge drives the buffers at the nominal 1.8 V whatever the supply. The logic only acts while
* POR_N is released, above 1.2 V, where a 1.8 V gate drive is a clean level for a cell on VDD.
Aout [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d wait_d]
+ [TRIM4_L TRIM3_L TRIM2_L TRIM1_L TRIM0_L CAL_L CAL_DONE_L WAIT_L] ew_from_logic
.model ew_from_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=0.2n t_fall=0.2n
Xbuf_d4 TRIM4_L VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_1
Xbuf_d3 TRIM3_L VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_1
Xbuf_d2 TRIM2_L VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_1
Xbuf_d1 TRIM1_L VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_1
Xbuf_d0 TRIM0_L VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_1
Xbuf_cal CAL_L VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
Xbuf_done CAL_DONE_L VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
Xbuf_wait WAIT_L VSS VSS VDD VDD WAIT sky130_fd_sc_hd__buf_1

Xwires VSS VBN VBP VCN VCP VTAP TAP_FALL OUT CMP CAL D0 D1 D2 D3 D4 CAL_DONE WAIT POR_N RESET_N
+ ew_monitor_wires
.ends ew_monitor

* estimated wire loads between blocks
.subckt ew_monitor_wires VSS VBN VBP VCN VCP VTAP TAP_FALL OUT CMP CAL D0 D1 D2 D3 D4 CAL_DONE WAIT
+ POR_N RESET_N
* bias lines run to every block
Cvbn VBN VSS 8f
Cvbp VBP VSS 8f
Cvcn VCN VSS 4f
Cvcp VCP VSS 4f
Cvtap VTAP VSS 2f
Ctap_fall TAP_FALL VSS 3f
* OUT is kept short because it limits the decision time
Cout OUT VSS 1f
Ccmp CMP VSS 3f
Ccal CAL VSS 3f
Cd0 D0 VSS 3f
Cd1 D1 VSS 3f
Cd2 D2 VSS 3f
Cd3 D3 VSS 3f
Cd4 D4 VSS 3f
Ccal_done CAL_DONE VSS 3f
Cwait WAIT VSS 3f
Cpor POR_N VSS 3f
Creset RESET_N VSS 3f
.ends ew_monitor_wires
