* Eupnea-Watch comparator second stage
.subckt ew_stage2 VDD VSS IN VBP CMP

* common-source stage, 0.2 uA load
* A weak, narrow input device puts the threshold near 0.6 V, about midway in the preamplifier's
* output swing, and adds little to the preamplifier output node.
Xgain STAGE IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload1 STAGE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload2 STAGE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
* Long channels limit the crowbar current while the stage output rests near mid-supply.
Xbuffer_p CMP STAGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbuffer_n CMP STAGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ew_stage2
