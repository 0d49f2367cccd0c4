Eupnea-Watch divider tap ratios at the DC operating point

* supply through its source resistance
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 1

* TAP_FALL from a kit buffer on its own supply, so that i_div is the divider alone
Vlogic LOGIC 0 {vdd}
Vselect SELECT 0 {vdd}
Rselect SELECT SELECT_IN 1k
Xselect SELECT_IN 0 0 LOGIC LOGIC TAP_FALL sky130_fd_sc_hd__buf_1

Xdut VDD 0 TAP_FALL VTAP ew_divider

* next stage: comparator input switch and one input-pair gate
XMswitch VTAP VDD GATE 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinput PAIR_DRAIN GATE PAIR_TAIL 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdrain PAIR_DRAIN 0 1.2
Vtail PAIR_TAIL 0 0.3

.control
set num_threads=1
set numdgt=7

op
let ratio_fall = v(VTAP) / v(VDD)
let i_div = -i(Vsupply) * 1e6
print ratio_fall i_div

alter @Vselect[dc] = 0
op
let ratio_rise = v(VTAP) / v(VDD)
print ratio_rise
.endc

.end
