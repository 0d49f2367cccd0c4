Eupnea-Watch power-amplifier bias: local unit current, settling and the shared VBP at the PA_EN edges

* supply ramp through its source resistance, PA_EN high from 40 to 80 us
Vsupply SUPPLY 0 PWL(0 0 10u {vdd})
Rsupply SUPPLY VDD 1
Ven EN_IN 0 PWL(0 0 40u 0 40.005u {vdd} 80u {vdd} 80.005u 0)
Xen EN_IN 0 0 VDD VDD PA_EN sky130_fd_sc_hd__buf_1

* shared bias with the whole monitor's loads
Xbias VDD 0 VBN VBP VCN VCP ew_bias
Xloads VDD 0 VBN VBP VCN VCP bias_loads
.include bench/bias_loads.spice

* block under test, its supply current sensed on its own
Viq VDD VDD_PA 0
Xdut VDD_PA 0 VBP PA_EN VBN2 VBP2 VCN2 VCP2 ew_pa_bias

* its loads: the second core at code 16 with both inputs on VREF, the second stage 2, and the wires
Vref VREF 0 0.9
Vcode_high CODE_HIGH 0 {vdd}
Vcore2 VDD VDD_CORE2 0
Xcore2 VDD_CORE2 0 VREF VREF 0 VBN2 VBP2 VCN2 VCP2 0 0 0 0 CODE_HIGH OUT2 ew_core
Vstage2 VDD VDD_STAGE2 0
Xstage2 VDD_STAGE2 0 OUT2 VBP2 PA_EN CMP2 ew_stage2_pa
CVBN2 VBN2 0 8f
CVBP2 VBP2 0 8f
CVCN2 VCN2 0 4f
CVCP2 VCP2 0 4f

* unit currents, shared and local: a cascoded unit sink and a cascoded unit source on each set of lines
Vsense_n VDD SENSE_N 0
XMCASC_N SENSE_N VCN SINK_N 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUNIT_N SINK_N VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense_n2 VDD SENSE_N2 0
XMCASC_N2 SENSE_N2 VCN2 SINK_N2 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUNIT_N2 SINK_N2 VBN2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense_p SENSE_P 0 0
XMCASC_P SENSE_P VCP SOURCE_P VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUNIT_P SOURCE_P VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_p2 SENSE_P2 0 0
XMCASC_P2 SENSE_P2 VCP2 SOURCE_P2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUNIT_P2 SOURCE_P2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(VBP) v(VBN) v(VBN2) v(VBP2) v(VCN2) v(VCP2) v(PA_EN) v(CMP2) i(Viq) i(Vsense_n) i(Vsense_n2)
+ i(Vsense_p) i(Vsense_p2) i(Vcore2) i(Vstage2)
tran 10n 100u 0 20n

* unit currents with PA_EN high, averaged, because the cascoded probes ring a little at each step
meas tran unit_n avg i(Vsense_n) from=70u to=79u
meas tran unit_n2 avg i(Vsense_n2) from=70u to=79u
meas tran unit_p avg i(Vsense_p) from=70u to=79u
meas tran unit_p2 avg i(Vsense_p2) from=70u to=79u
let unit_ratio = unit_n2 / unit_n
let unit_ratio_p = unit_p2 / unit_p
let unit_na = unit_n * 1e9
print unit_na unit_ratio unit_ratio_p

* settling after PA_EN rises: the last time VBN2 or VBP2 is more than 0.35 mV from its final level,
* which is 1% of a unit current in weak inversion
meas tran vbn2_final avg v(VBN2) from=75u to=79u
meas tran vbp2_final avg v(VBP2) from=75u to=79u
let error_n = abs(v(VBN2) - vbn2_final)
let error_p = abs(v(VBP2) - vbp2_final)
meas tran settle_n when error_n=0.35m fall=last from=40u to=79u
meas tran settle_p when error_p=0.35m fall=last from=40u to=79u
let settle_n_us = (settle_n - 40u) * 1e6
let settle_p_us = (settle_p - 40u) * 1e6
let settle_us = settle_n_us
if settle_p_us gt settle_n_us
  let settle_us = settle_p_us
end
print settle_n_us settle_p_us settle_us

* supply current of the block, off before PA_EN rises and after it falls, and on
meas tran off_before avg i(Viq) from=30u to=40u
meas tran off_after avg i(Viq) from=90u to=100u
meas tran on_level avg i(Viq) from=70u to=80u
let i_off_na = off_before * 1e9
if off_after gt off_before
  let i_off_na = off_after * 1e9
end
let i_on_ua = on_level * 1e6
print i_off_na i_on_ua

* second core and stage 2, on and off, for the channel's current
meas tran core2_on avg i(Vcore2) from=70u to=80u
meas tran core2_off avg i(Vcore2) from=30u to=40u
meas tran stage2_on avg i(Vstage2) from=70u to=80u
meas tran stage2_off avg i(Vstage2) from=30u to=40u
let i_core2_ua = core2_on * 1e6
let i_stage2_ua = stage2_on * 1e6
let i_loads_off_na = (core2_off + stage2_off) * 1e9
print i_core2_ua i_stage2_ua i_loads_off_na

* shared VBP: the largest departure from its level before each edge, within 10 us of it
meas tran vbp_rise_before find v(VBP) at=39.9u
meas tran vbp_fall_before find v(VBP) at=79.9u
let step_rise = abs(v(VBP) - vbp_rise_before)
let step_fall = abs(v(VBP) - vbp_fall_before)
meas tran vbp_rise_step max step_rise from=40u to=50u
meas tran vbp_fall_step max step_fall from=80u to=90u
let vbp_step_mv = vbp_rise_step * 1e3
if vbp_fall_step gt vbp_rise_step
  let vbp_step_mv = vbp_fall_step * 1e3
end
print vbp_step_mv

* the second stage 2 holds CMP2 low while off
meas tran cmp2_off max v(CMP2) from=30u to=40u
print cmp2_off
.endc

.end
