Eupnea-Watch power-amplifier divider mux: break before make and tap settling

Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 1
Vpa PA_SUPPLY 0 1.35
Rpa PA_SUPPLY VPA 1

* PA_EN rises at 1 us, the rising tap until 5 us, code 0 to 7 at 10 us, 7 to 3 at 15 us,
* the rising tap again at 20 us and PA_EN low at 25 us
.param edge = 2n
Ven EN_IN 0 PWL(0 0 1u 0 {1u + edge} {vdd} 25u {vdd} {25u + edge} 0)
Vfall FALL_IN 0 PWL(0 0 5u 0 {5u + edge} {vdd} 20u {vdd} {20u + edge} 0)
Vsel0 SEL0_IN 0 PWL(0 {vdd} 10u {vdd} {10u + edge} 0)
Vsel7 SEL7_IN 0 PWL(0 0 10u 0 {10u + edge} {vdd} 15u {vdd} {15u + edge} 0)
Vsel3 SEL3_IN 0 PWL(0 0 15u 0 {15u + edge} {vdd})
Xen EN_IN 0 0 VDD VDD PA_EN sky130_fd_sc_hd__buf_1
Xfall FALL_IN 0 0 VDD VDD TAP_FALL2 sky130_fd_sc_hd__buf_1
Xsel0 SEL0_IN 0 0 VDD VDD SEL0 sky130_fd_sc_hd__buf_1
Xsel3 SEL3_IN 0 0 VDD VDD SEL3 sky130_fd_sc_hd__buf_1
Xsel7 SEL7_IN 0 0 VDD VDD SEL7 sky130_fd_sc_hd__buf_1

Xdut VPA VDD 0 PA_EN TAP_FALL2 SEL0 0 0 SEL3 0 0 0 SEL7 VTAP2 ew_divider_pa

* second core's input: the low-threshold switch pair and an input-pair gate, with 5 fF of wire
XMtap_n VTAP2 VDD GATE 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtap_p VTAP2 0 GATE VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMinput PAIR_DRAIN GATE PAIR_TAIL 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vdrain PAIR_DRAIN 0 1.2
Vtail PAIR_TAIL 0 0.3
Cwire VTAP2 0 5f

.control
set num_threads=1
save v(VDD) v(SEL0) v(SEL7) v(SEL3) v(TAP_FALL2) v(PA_EN) v(GATE) v(VTAP2) v(xdut.gate0) v(xdut.gate7)
+ v(xdut.gate3) v(xdut.gate_fall) v(xdut.gate_rise)
tran 0.2n 28u 0 2n
let half = v(VDD)[0] / 2
set half = "$&half"

* gate timing on the code change 0 to 7, from the select's edge at half the supply
meas tran off_at when v(xdut.gate0)=$half fall=1
meas tran on_at when v(xdut.gate7)=$half rise=1
meas tran select_at when v(SEL7)=$half rise=1
let turn_off_ns = (off_at - select_at) * 1e9
let turn_on_ns = (on_at - select_at) * 1e9
let break_ns = (on_at - off_at) * 1e9
print turn_off_ns turn_on_ns break_ns

* highest level that both gates reach at once, over every change
let low07 = (v(xdut.gate0) + v(xdut.gate7) - abs(v(xdut.gate0) - v(xdut.gate7))) / 2
let low73 = (v(xdut.gate7) + v(xdut.gate3) - abs(v(xdut.gate7) - v(xdut.gate3))) / 2
let lowfr = (v(xdut.gate_fall) + v(xdut.gate_rise) - abs(v(xdut.gate_fall) - v(xdut.gate_rise))) / 2
meas tran overlap07 max low07 from=9u to=11u
meas tran overlap73 max low73 from=14u to=16u
meas tran overlap_fall max lowfr from=4u to=6u
meas tran overlap_rise max lowfr from=19u to=21u
print overlap07 overlap73 overlap_fall overlap_rise

* tap at the comparator gate: settling to 1 mV after PA_EN rises and after each code change
meas tran tap0 find v(GATE) at=4.9u
meas tran tap7 find v(GATE) at=14.9u
meas tran tap3 find v(GATE) at=19.9u
let err = abs(v(GATE) - tap0)
meas tran settle_en when err=1m fall=last from=1u to=4.9u
let err = abs(v(GATE) - tap7)
meas tran settle7 when err=1m fall=last from=10u to=14.9u
let err = abs(v(GATE) - tap3)
meas tran settle3 when err=1m fall=last from=15u to=19.9u
let settle_en_ns = (settle_en - 1u) * 1e9
let settle7_ns = (settle7 - 10u) * 1e9
let settle3_ns = (settle3 - 15u) * 1e9
print tap0 tap7 tap3 settle_en_ns settle7_ns settle3_ns

meas tran vtap_off find v(VTAP2) at=27u
print vtap_off
.endc

.end
