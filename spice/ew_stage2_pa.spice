* Eupnea-Watch comparator second stage for the power-amplifier channel
.subckt ew_stage2_pa VDD VSS IN VBP PA_EN CMP

* common-source stage, 0.2 uA load, as ew_stage2
Xgain STAGE IN FOOT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload1 STAGE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload2 STAGE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off while PA_EN is low
* The unbiased core leaves IN anywhere, so the foot switch opens the gain device's path and the
* pull-up holds STAGE at VDD, which keeps the inverter out of its crowbar range and CMP low.
Xfoot FOOT PA_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 1 mV at 0.2 uA
Xhold STAGE PA_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so it leaks little into STAGE at ff_hot

* output buffer
* Long channels limit the crowbar current while the stage output rests near mid-supply.
Xbuffer_p CMP STAGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbuffer_n CMP STAGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ew_stage2_pa
