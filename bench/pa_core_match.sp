Eupnea-Watch power-amplifier bias: second core and stage 2 currents against the first's

* supply ramp through its source resistance, PA_EN high from 12 us
Vsupply SUPPLY 0 PWL(0 0 10u {vdd})
Rsupply SUPPLY VDD 1
Ven EN_IN 0 PWL(0 0 12u 0 12.005u {vdd})
Xen EN_IN 0 0 VDD VDD PA_EN sky130_fd_sc_hd__buf_1

* shared bias with the whole monitor's loads
Xbias VDD 0 VBN VBP VCN VCP ew_bias
Xloads VDD 0 VBN VBP VCN VCP bias_loads
.include bench/bias_loads.spice
Xpa_bias VDD 0 VBP PA_EN VBN2 VBP2 VCN2 VCP2 ew_pa_bias

* both cores at code 16 with both inputs on VREF, each stage 2 on a fixed input above its threshold
Vref VREF 0 0.9
Vcode_high CODE_HIGH 0 {vdd}
Vstage_in STAGE_IN 0 0.9
Vcore1 VDD VDD_CORE1 0
Xcore1 VDD_CORE1 0 VREF VREF 0 VBN VBP VCN VCP 0 0 0 0 CODE_HIGH OUT1 ew_core
Vcore2 VDD VDD_CORE2 0
Xcore2 VDD_CORE2 0 VREF VREF 0 VBN2 VBP2 VCN2 VCP2 0 0 0 0 CODE_HIGH OUT2 ew_core
Vstage1 VDD VDD_STAGE1 0
Xstage1 VDD_STAGE1 0 STAGE_IN VBP CMP1 ew_stage2
Vstage2 VDD VDD_STAGE2 0
Xstage2 VDD_STAGE2 0 STAGE_IN VBP2 PA_EN CMP2 ew_stage2_pa

.control
set num_threads=1
save i(Vcore1) i(Vcore2) i(Vstage1) i(Vstage2) v(OUT1) v(OUT2)
tran 10n 40u 0 20n
meas tran core1 avg i(Vcore1) from=32u to=40u
meas tran core2 avg i(Vcore2) from=32u to=40u
meas tran stage1 avg i(Vstage1) from=32u to=40u
meas tran stage2 avg i(Vstage2) from=32u to=40u
meas tran out1 find v(OUT1) at=40u
meas tran out2 find v(OUT2) at=40u
let core_ratio = core2 / core1
let stage_ratio = stage2 / stage1
let i_core1_ua = core1 * 1e6
let i_core2_ua = core2 * 1e6
print i_core1_ua i_core2_ua core_ratio stage_ratio out1 out2
.endc

.end
