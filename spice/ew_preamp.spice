* Eupnea-Watch comparator preamplifier
.subckt ew_preamp VDD VSS VTAP VREF CAL VBN VBP VCN VCP FTAP FREF OUT

* calibration enable complement
Xcal_p CAL_B CAL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcal_n CAL_B CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input switches
* Low-threshold devices, because a 0.9 V level must still pass with a 1.35 V supply at the slow
* corner. The reference gate gets one switch held on and one held off, like the tap gate, so both
* gates see the same switch capacitance and leakage.
Xtap_n VTAP CAL_B GATE_TAP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtap_p VTAP CAL GATE_TAP VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xshort_n VREF CAL GATE_TAP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xshort_p VREF CAL_B GATE_TAP VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xref_n VREF VDD GATE_REF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xref_p VREF VSS GATE_REF VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdummy_n VREF VSS GATE_REF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdummy_p VREF VDD GATE_REF VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input pair, weak inversion, 8 um2 each for matching
Xin_tap FTAP GATE_TAP TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xin_ref FREF GATE_REF TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, 13 units (0.65 uA a side for about 15 uS)
Xtail1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail8 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail9 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail10 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail11 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail12 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail13 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding sources, 10 units a side
* They carry the pair, the trim current and the cascode branch, so their mismatch counts almost
* one for one at the input. Each side is ten separate 8 um2 units to average it down.
Xfold_tap1 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap2 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap3 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap4 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap5 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap6 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap7 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap8 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap9 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_tap10 FTAP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref1 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref2 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref3 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref4 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref5 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref6 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref7 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref8 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref9 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_ref10 FREF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_dummy1 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row-end dummies on the row's gate
Xfold_dummy2 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascodes, short to keep OUT small
Xcasp_tap DIODE VCP FTAP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcasp_ref OUT VCP FREF VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode mirror, diode side on the tap branch
* We use VCN cascodes with the bottom gates on the cascode drain, so the bottom units keep the
* Vds that VCN sets at every corner and OUT keeps its gain down to about 0.4 V, under the
* second-stage threshold. A self-cascode would add a long device and its mismatch on each side.
* Four units a side, because the branch carries only about 0.25 uA.
Xcasn_tap DIODE VCN SINK_TAP VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcasn_ref OUT VCN SINK_REF VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmirror_tap1 SINK_TAP DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_tap2 SINK_TAP DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_tap3 SINK_TAP DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_tap4 SINK_TAP DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_ref1 SINK_REF DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_ref2 SINK_REF DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_ref3 SINK_REF DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror_ref4 SINK_REF DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ew_preamp

