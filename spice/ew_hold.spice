* Eupnea-Watch reset hold

.subckt ew_hold VDD VSS VBP CMP CAL_DONE WAIT POR_N RESET_N TAP_FALL

* unit copy
XMCOPY1 COPY_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, half a unit
XMCOPY2 COPY VBP COPY_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCOPY_N COPY COPY VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2, sets most of the V_POR spread

* supply string
* V_POR is the Vsg of the replica at one unit plus the PTAT drop of one unit across 11 bias
* resistor units. We keep the string short and at a full unit because REPLICA carries about 90 um2
* of gate and must follow a falling supply. POR_N still asserts 0.08 to 0.10 V late on a 0.126 V/us
* sag, and the static level sits at least 0.14 V above 1.2 V to cover that. Below about 1 V the
* replica starves with the bias, so a starved bias can't make a low supply look good.
XMREPLICA1 REPLICA_1 REPLICA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units in series, twice the copy stack
XMREPLICA2 REPLICA_2 REPLICA REPLICA_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREPLICA3 REPLICA_3 REPLICA REPLICA_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREPLICA4 REPLICA REPLICA REPLICA_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD1 REPLICA STRING1 VSS sky130_fd_pr__res_high_po w=0.35 l=204 $ the bias resistor unit, so the drop is PTAT
XRD2 STRING1 STRING2 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD3 STRING2 STRING3 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD4 STRING3 STRING4 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD5 STRING4 STRING5 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD6 STRING5 STRING6 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD7 STRING6 STRING7 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD8 STRING7 STRING8 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD9 STRING8 STRING9 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD10 STRING9 STRING10 VSS sky130_fd_pr__res_high_po w=0.35 l=204
XRD11 STRING10 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=204
XMHYST STRING10 SUPPLY_OK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shorts one unit, about 25 mV of hysteresis

* supply comparison, SENSE high above V_POR
XMSOURCE1 SOURCE_1 REPLICA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked as the replica
XMSOURCE2 SOURCE_2 REPLICA SOURCE_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOURCE3 SOURCE_3 REPLICA SOURCE_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOURCE4 SENSE REPLICA SOURCE_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK1 SENSE COPY VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two copies of COPY, one unit
XMSINK2 SENSE COPY VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias-valid comparison, BIAS_SENSE low while the bias runs
XMLEAK1 LEAK_1 REPLICA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long leaker, a tenth to a fifth of the string current
XMLEAK2 LEAK_2 REPLICA LEAK_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLEAK3 LEAK_3 REPLICA LEAK_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLEAK4 BIAS_SENSE REPLICA LEAK_3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMVALID BIAS_SENSE COPY VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about eight copies, small gate on COPY

* detector levels
XMP1 SUPPLY_LOW SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMN1 SUPPLY_LOW SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 SUPPLY_OK SUPPLY_LOW VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMN2 SUPPLY_OK SUPPLY_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 BIAS_VALID BIAS_SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMN3 BIAS_VALID BIAS_SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4 BIAS_BAD BIAS_VALID VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMN4 BIAS_BAD BIAS_VALID VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* both detectors good
XMP5A RAW_P SUPPLY_LOW VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum NOR2
XMP5B RAW BIAS_BAD RAW_P VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN5A RAW SUPPLY_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN5B RAW BIAS_BAD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP6 RAW_N RAW VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMN6 RAW_N RAW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release delay
* COPY charges after the string has settled, so on the way up SENSE can read good for a while
* below 1 V. DELAY charges from the same current as COPY, only while both checks read good, and
* into a larger capacitance, so such a pulse ends well before DELAY reaches the Schmitt threshold.
* A dead bias never charges DELAY, and a fault clears it at once. The release takes about 5 us.
Xdelay VDD VSS VBP RAW_N DELAY BIAS_OK_N ew_hold_ramp
XMCLEAR DELAY RAW_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast clear
XCDELAY DELAY VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 290 fF

* BIAS_OK
XMP8 BIAS_OK BIAS_OK_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMN8 BIAS_OK BIAS_OK_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POR_N
XMP9 POR_N BIAS_OK_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one kit input and a short wire
XMN9 POR_N BIAS_OK_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET_N
XMP10A RESET_B BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum NAND3
XMP10B RESET_B CAL_DONE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP10C RESET_B CMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN10A RESET_B BIAS_OK RESET_S1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ wider for the series stack
XMN10B RESET_S1 CAL_DONE RESET_S2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN10C RESET_S2 CMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* release filter
* RESET_N asserts at once but releases only after RESET_B has stayed low for about 1.5 us. On a fast
* sag the reference can drop out below 1.2 V just before the supply detector asserts, which lets
* CMP read high for a few hundred ns, and such a pulse must not release reset.
Xrelease VDD VSS VBP RESET_B RDELAY RELEASE_N ew_hold_ramp
XMRCLEAR RDELAY RESET_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast clear
XCRDELAY RDELAY VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF

* output
XMP11 RESET_N RELEASE_N VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ kit inverter and 20 fF outside
XMN11 RESET_N RELEASE_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHOLD RESET_N BIAS_OK_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hold pull-down, as strong as the output

* TAP_FALL
XMP12A TAP_RISE_P RESET_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum NOR2
XMP12B TAP_RISE WAIT TAP_RISE_P VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN12A TAP_RISE RESET_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN12B TAP_RISE WAIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP13 TAP_FALL TAP_RISE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ divider mux and inverter
XMN13 TAP_FALL TAP_RISE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ew_hold

* charge RAMP from a copy current while GO_N is low, Schmitt trigger for one clean edge
.subckt ew_hold_ramp VDD VSS VBP GO_N RAMP OUT_N
XMCHARGE1 CHARGE_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same stack as the copy
XMCHARGE2 CHARGE_2 VBP CHARGE_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWITCH RAMP GO_N CHARGE_2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMPA SCHMITT_P RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum stack
XMPB OUT_N RAMP SCHMITT_P VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPC SCHMITT_P OUT_N VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crossover current
XMNA SCHMITT_N RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum stack
XMNB OUT_N RAMP SCHMITT_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC SCHMITT_N OUT_N VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crossover current
.ends ew_hold_ramp
