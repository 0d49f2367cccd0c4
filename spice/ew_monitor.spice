* Eupnea-Watch top level

* The calibration logic is the d_cosim model ew_cal_logic, which each testbench defines with the compiled
* Icarus image that it runs (the product logic alone, or wrapped with a testbench override).
.subckt ew_monitor VDD VSS VREF CLK RESET_N VPA PA_EN PA_SEL2 PA_SEL1 PA_SEL0 PA_RESET_N
Xmain VDD VSS VREF RESET_N VBP CMP POR_N CAL D0 D1 D2 D3 D4 CAL_DONE WAIT ew_monitor_main
Xpa VDD VSS VREF VPA PA_EN VBP RESET_N PA_RESET_N CMP2 CAL2 CAL2_DONE E0 E1 E2 E3 E4
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 ew_monitor_pa
Xlogic VDD VSS CLK POR_N CMP RESET_N PA_EN CMP2 PA_SEL2 PA_SEL1 PA_SEL0 D0 D1 D2 D3 D4 CAL CAL_DONE WAIT
+ E0 E1 E2 E3 E4 CAL2 CAL2_DONE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 ew_monitor_logic
.ends ew_monitor

* main channel
.subckt ew_monitor_main VDD VSS VREF RESET_N VBP CMP POR_N CAL D0 D1 D2 D3 D4 CAL_DONE WAIT

* bias and divider
Xbias VDD VSS VBN VBP VCN VCP ew_bias
Xdivider VDD VSS TAP_FALL VTAP ew_divider

* comparator
Xcore VDD VSS VTAP VREF CAL VBN VBP VCN VCP D0 D1 D2 D3 D4 OUT ew_core
Xstage2 VDD VSS OUT VBP CMP ew_stage2

* reset hold
Xhold VDD VSS VBP CMP CAL_DONE WAIT POR_N RESET_N TAP_FALL ew_hold

Xwires VSS VBN VBP VCN VCP VTAP TAP_FALL OUT CMP CAL D0 D1 D2 D3 D4 CAL_DONE WAIT POR_N RESET_N
+ ew_monitor_wires
.ends ew_monitor_main

* power-amplifier channel
* Its bias lines are local copies, so PA_EN never switches a load onto the shared lines.
.subckt ew_monitor_pa VDD VSS VREF VPA PA_EN VBP RESET_N PA_RESET_N CMP2 CAL2 CAL2_DONE E0 E1 E2 E3 E4
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
Xbias_pa VDD VSS VBP PA_EN VBN2 VBP2 VCN2 VCP2 ew_pa_bias
Xdivider_pa VPA VDD VSS PA_EN TAP_FALL2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VTAP2 ew_divider_pa
Xcore2 VDD VSS VTAP2 VREF CAL2 VBN2 VBP2 VCN2 VCP2 E0 E1 E2 E3 E4 OUT2 ew_core
Xstage2_pa VDD VSS OUT2 VBP2 PA_EN CMP2 ew_stage2_pa
Xpa_gate VDD VSS VBP CMP2 RESET_N PA_EN CAL2_DONE PA_RESET_N TAP_FALL2 ew_pa_gate

Xwires_pa VSS VBN2 VBP2 VCN2 VCP2 VTAP2 TAP_FALL2 OUT2 CMP2 CAL2 E0 E1 E2 E3 E4 CAL2_DONE PA_RESET_N
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 ew_monitor_wires_pa
.ends ew_monitor_pa

* calibration logic and its kit buffers
.subckt ew_monitor_logic VDD VSS CLK POR_N CMP RESET_N PA_EN CMP2 PA_SEL2 PA_SEL1 PA_SEL0
+ D0 D1 D2 D3 D4 CAL CAL_DONE WAIT E0 E1 E2 E3 E4 CAL2 CAL2_DONE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7

* logic inputs through kit buffers
Xbuf_clk CLK VSS VSS VDD VDD CLK_BUF sky130_fd_sc_hd__buf_1
Xbuf_por POR_N VSS VSS VDD VDD POR_BUF sky130_fd_sc_hd__buf_1
Xbuf_cmp CMP VSS VSS VDD VDD CMP_BUF sky130_fd_sc_hd__buf_1
Xbuf_reset RESET_N VSS VSS VDD VDD RESET_BUF sky130_fd_sc_hd__buf_1
Xbuf_pa_en PA_EN VSS VSS VDD VDD PA_EN_BUF sky130_fd_sc_hd__buf_1
Xbuf_cmp2 CMP2 VSS VSS VDD VDD CMP2_BUF sky130_fd_sc_hd__buf_1
Xbuf_pa_sel2 PA_SEL2 VSS VSS VDD VDD PA_SEL2_BUF sky130_fd_sc_hd__buf_1
Xbuf_pa_sel1 PA_SEL1 VSS VSS VDD VDD PA_SEL1_BUF sky130_fd_sc_hd__buf_1
Xbuf_pa_sel0 PA_SEL0 VSS VSS VDD VDD PA_SEL0_BUF sky130_fd_sc_hd__buf_1
Ain [CLK_BUF POR_BUF CMP_BUF RESET_BUF PA_EN_BUF CMP2_BUF PA_SEL2_BUF PA_SEL1_BUF PA_SEL0_BUF]
+ [clk_d por_d cmp_d reset_d pa_en_d cmp2_d sel2_d sel1_d sel0_d] ew_to_logic
.model ew_to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.3n fall_delay=0.3n

* calibration logic
Acal [clk_d por_d cmp_d reset_d pa_en_d cmp2_d sel2_d sel1_d sel0_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d wait_d
+ etrim4_d etrim3_d etrim2_d etrim1_d etrim0_d cal2_d cal2_done_d
+ tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d] ew_cal_logic

* logic outputs through kit buffers
* The bridge drives the buffers at the nominal 1.8 V whatever the supply. The logic only acts while
* POR_N is released, above 1.2 V, where a 1.8 V gate drive is a clean level for a cell on VDD.
Aout [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_done_d wait_d
+ etrim4_d etrim3_d etrim2_d etrim1_d etrim0_d cal2_d cal2_done_d
+ tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d]
+ [TRIM4_L TRIM3_L TRIM2_L TRIM1_L TRIM0_L CAL_L CAL_DONE_L WAIT_L
+ ETRIM4_L ETRIM3_L ETRIM2_L ETRIM1_L ETRIM0_L CAL2_L CAL2_DONE_L
+ SEL7_L SEL6_L SEL5_L SEL4_L SEL3_L SEL2_L SEL1_L SEL0_L] ew_from_logic
.model ew_from_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=0.2n t_fall=0.2n
Xbuf_d4 TRIM4_L VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_1
Xbuf_d3 TRIM3_L VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_1
Xbuf_d2 TRIM2_L VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_1
Xbuf_d1 TRIM1_L VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_1
Xbuf_d0 TRIM0_L VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_1
Xbuf_cal CAL_L VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
Xbuf_done CAL_DONE_L VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
Xbuf_wait WAIT_L VSS VSS VDD VDD WAIT sky130_fd_sc_hd__buf_1
Xbuf_e4 ETRIM4_L VSS VSS VDD VDD E4 sky130_fd_sc_hd__buf_1
Xbuf_e3 ETRIM3_L VSS VSS VDD VDD E3 sky130_fd_sc_hd__buf_1
Xbuf_e2 ETRIM2_L VSS VSS VDD VDD E2 sky130_fd_sc_hd__buf_1
Xbuf_e1 ETRIM1_L VSS VSS VDD VDD E1 sky130_fd_sc_hd__buf_1
Xbuf_e0 ETRIM0_L VSS VSS VDD VDD E0 sky130_fd_sc_hd__buf_1
Xbuf_cal2 CAL2_L VSS VSS VDD VDD CAL2 sky130_fd_sc_hd__buf_1
Xbuf_done2 CAL2_DONE_L VSS VSS VDD VDD CAL2_DONE sky130_fd_sc_hd__buf_1
Xbuf_sel7 SEL7_L VSS VSS VDD VDD SEL7 sky130_fd_sc_hd__buf_1
Xbuf_sel6 SEL6_L VSS VSS VDD VDD SEL6 sky130_fd_sc_hd__buf_1
Xbuf_sel5 SEL5_L VSS VSS VDD VDD SEL5 sky130_fd_sc_hd__buf_1
Xbuf_sel4 SEL4_L VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__buf_1
Xbuf_sel3 SEL3_L VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_1
Xbuf_sel2 SEL2_L VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_1
Xbuf_sel1 SEL1_L VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_1
Xbuf_sel0 SEL0_L VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_1
.ends ew_monitor_logic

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

* estimated wire loads of the power-amplifier channel
.subckt ew_monitor_wires_pa VSS VBN2 VBP2 VCN2 VCP2 VTAP2 TAP_FALL2 OUT2 CMP2 CAL2 E0 E1 E2 E3 E4
+ CAL2_DONE PA_RESET_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
* local bias lines run only from ew_pa_bias to the second core and stage 2
Cvbn2 VBN2 VSS 4f
Cvbp2 VBP2 VSS 4f
Cvcn2 VCN2 VSS 2f
Cvcp2 VCP2 VSS 2f
* the tap mux sits beside the second core
Cvtap2 VTAP2 VSS 2f
Ctap_fall2 TAP_FALL2 VSS 3f
Cout2 OUT2 VSS 1f
Ccmp2 CMP2 VSS 3f
Ccal2 CAL2 VSS 3f
Ce0 E0 VSS 3f
Ce1 E1 VSS 3f
Ce2 E2 VSS 3f
Ce3 E3 VSS 3f
Ce4 E4 VSS 3f
Ccal2_done CAL2_DONE VSS 3f
Cpa_reset PA_RESET_N VSS 3f
Csel0 SEL0 VSS 4f
Csel1 SEL1 VSS 4f
Csel2 SEL2 VSS 4f
Csel3 SEL3 VSS 4f
Csel4 SEL4 VSS 4f
Csel5 SEL5 VSS 4f
Csel6 SEL6 VSS 4f
Csel7 SEL7 VSS 4f
.ends ew_monitor_wires_pa
