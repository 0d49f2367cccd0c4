Eupnea-Watch power-amplifier divider with VDD off: VPA current into VDD at 0 V and floating

* VPA at 1.98 V, VDD at 0 V or floating through 1 Mohm
Vpa VPA 0 1.98
Vsupply SUPPLY 0 {0 * vdd} $ VDD is off at every corner
Rsupply SUPPLY VDD 1meg

* the logic's buffers on VDD drive every select low
Xen 0 0 0 VDD VDD PA_EN sky130_fd_sc_hd__buf_1
Xfall 0 0 0 VDD VDD TAP_FALL2 sky130_fd_sc_hd__buf_1
Xsel0 0 0 0 VDD VDD SEL0 sky130_fd_sc_hd__buf_1
Xdut VPA VDD 0 PA_EN TAP_FALL2 SEL0 0 0 0 0 0 0 0 VTAP2 ew_divider_pa

* second core's input: the low-threshold switch pair in its VDD well and an input-pair gate
XMtap_n VTAP2 VDD GATE 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtap_p VTAP2 0 GATE VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMinput 0 GATE 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
* VDD floating through 1 Mohm, then held at 0 V through 1 ohm; a transient gives the settled state
tran 100n 200u
meas tran i_float_na avg i(Vpa) from=150u to=200u
meas tran vdd_float avg v(VDD) from=150u to=200u
meas tran vtap_float avg v(VTAP2) from=150u to=200u
let i_vpa_float_na = -i_float_na * 1e9
print i_vpa_float_na vdd_float vtap_float
alter Rsupply 1
tran 100n 200u
meas tran i_zero_na avg i(Vpa) from=150u to=200u
meas tran i_vdd_na avg i(Vsupply) from=150u to=200u
let i_vpa_zero_na = -i_zero_na * 1e9
let i_into_vdd_na = i_vdd_na * 1e9
print i_vpa_zero_na i_into_vdd_na
.endc

.end
