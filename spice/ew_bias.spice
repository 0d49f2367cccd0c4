* Eupnea-Watch bias: weak-inversion beta multiplier with start-up and cascode gate voltages

.subckt ew_bias VDD VSS VBN VBP VCN VCP
Xloop VDD VSS VBN VBP VBN ew_bias_loop
Xstart VDD VSS VBN VBP ew_bias_start
Xcascode VDD VSS VBN VBP VCN VCP ew_bias_cascode
.ends ew_bias

* self-biased loop, unit current about 100 nA at tt and 27 C
* SINK_GATE is tied to VBN in ew_bias. The loop-gain testbench drives it on its own to open the loop.
.subckt ew_bias_loop VDD VSS VBN VBP SINK_GATE

* diodes and sinks, two units each
* Two unit currents in each branch halve the loop's slow time constant under the bias-line gates
* of the whole monitor, which lets the loop settle within a 10 us supply ramp.
XMDIODE_P1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDIODE_P2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDIODE_N1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDIODE_N2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK1 VBP SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK2 VBP SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sixteen degenerated PMOS units in their own well
* The ratio sits on the PMOS side so that the branch with the 1 V PMOS diode holds only one NMOS,
* which keeps the loop working from about 1.15 V at ss_cold.
XMRATIO1 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO2 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO3 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO4 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO5 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO6 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO7 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO8 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO9 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO10 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO11 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO12 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO13 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO14 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO15 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRATIO16 VBN VBP DEGEN DEGEN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, three units
XRDEGEN1 VDD DEGEN1 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRDEGEN2 DEGEN1 DEGEN2 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRDEGEN3 DEGEN2 DEGEN VSS sky130_fd_pr__res_high_po w=0.35 l=204
.ends ew_bias_loop

* start-up
* START holds the supply level at which the loop last ran, charged by XMCHARGE from the loop current.
* When a droop starves the loop, the sinks pull VBP to ground and XMCHARGE lets START follow the
* supply down, though at ss_cold no lower than 0.5 to 0.9 V. Whenever the supply stands about 0.5 V
* above START while the loop carries no current, KICK rises, XMKICK pulls VBP down and XMLIFT raises
* VBN. That is the case at power-up and after a droop of any depth or edge. In steady state START
* sits at VDD and KICK at ground, so the branch draws only the leakage of XMDETECT, about 1 nA at
* ff_hot.
.subckt ew_bias_start VDD VSS VBN VBP
XMCHARGE START VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCSTART START VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ sets the kick length at power-up
XMDETECT KICK START VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, START can be left at 0.9 V
XMSENSE KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, a running loop holds KICK down
XMKICK VBP KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLIFT VDD KICK VBN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ew_bias_start

* cascode gate voltages
* Each replica cascode carries one unit current over 12 poly units (2.5 Mohm), so the unit sinks and
* sources under the real cascodes keep about 0.25 V, rising with temperature. The PMOS replica has
* its well on VDD, like the cascodes that it copies.
.subckt ew_bias_cascode VDD VSS VBN VBP VCN VCP

* VCN
XMSOURCE VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCASC_N VCN VCN FOOT VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFOOT1 FOOT FOOT1 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT2 FOOT1 FOOT2 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT3 FOOT2 FOOT3 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT4 FOOT3 FOOT4 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT5 FOOT4 FOOT5 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT6 FOOT5 FOOT6 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT7 FOOT6 FOOT7 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT8 FOOT7 FOOT8 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT9 FOOT8 FOOT9 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT10 FOOT9 FOOT10 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT11 FOOT10 FOOT11 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRFOOT12 FOOT11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=204

* VCP
XRHEAD1 VDD HEAD1 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD2 HEAD1 HEAD2 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD3 HEAD2 HEAD3 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD4 HEAD3 HEAD4 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD5 HEAD4 HEAD5 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD6 HEAD5 HEAD6 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD7 HEAD6 HEAD7 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD8 HEAD7 HEAD8 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD9 HEAD8 HEAD9 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD10 HEAD9 HEAD10 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD11 HEAD10 HEAD11 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRHEAD12 HEAD11 HEAD VSS sky130_fd_pr__res_high_po w=0.35 l=204
XMCASC_P VCP VCP HEAD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ew_bias_cascode
