* Eupnea-Watch reset gate for the power-amplifier channel
.subckt ew_pa_gate VDD VSS VBP CMP2 RESET_N PA_EN CAL2_DONE PA_RESET_N TAP_FALL2

* any input low asserts
* Every PMOS here is 0.5 um long, because a 0.15 um PMOS leaks about 30 nA per um of width at
* ff_hot when off.
XMPA RESET_B CMP2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND4
XMPB RESET_B RESET_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPC RESET_B PA_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPD RESET_B CAL2_DONE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA RESET_B CMP2 RESET_S1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ wider for the series stack
XMNB RESET_S1 RESET_N RESET_S2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNC RESET_S2 PA_EN RESET_S3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMND RESET_S3 CAL2_DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* release filter
* PA_RESET_N asserts at once and releases only after RESET_B has stayed low for about 1.5 us, as
* RESET_N does in the reset hold, so a short CMP2 pulse during a VPA sag never releases it.
Xrelease VDD VSS VBP RESET_B RDELAY RELEASE_N ew_pa_gate_ramp
XMRCLEAR RDELAY RESET_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast clear
XCRDELAY RDELAY VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF

* outputs
XMPO PA_RESET_N RELEASE_N VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ as strong as RESET_N's 1.26/0.15
XMNO PA_RESET_N RELEASE_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ kit inverter and 20 fF outside
XMPT TAP_FALL2 RELEASE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ own inverter, so the pin's load stays off the mux
XMNT TAP_FALL2 RELEASE_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CTAP_FALL2 TAP_FALL2 VSS 5f $ to the divider's mux drivers
.ends ew_pa_gate

* charge RAMP from a copy current while GO_N is low, Schmitt trigger for one clean edge
.subckt ew_pa_gate_ramp VDD VSS VBP GO_N RAMP OUT_N
XMCHARGE1 CHARGE_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, half a unit
XMCHARGE2 CHARGE_2 VBP CHARGE_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWITCH RAMP GO_N CHARGE_2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMPA SCHMITT_P RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB OUT_N RAMP SCHMITT_P VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPC SCHMITT_P OUT_N VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crossover current
XMNA SCHMITT_N RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB OUT_N RAMP SCHMITT_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC SCHMITT_N OUT_N VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crossover current
.ends ew_pa_gate_ramp
