Eupnea-Watch reset hold: POR_N's delay on the 10 us ramp, RESET_N's delays from CMP, and the bias current

* supply: 10 us ramp, then held
Vsupply SUPPLY 0 pwl(0 0 10u {vdd} 80u {vdd})
Rsupply SUPPLY VDD 1
Bhalf HALF 0 v = v(VDD)/2

* bias on its own meter
Vbias_meter VDD BIAS_VDD 0
Xbias BIAS_VDD 0 VBN VBP VCN VCP ew_bias

* CMP through a kit buffer: high, low from 40 to 50 us, high again
Vcmp_unit CMP_UNIT 0 pwl(0 1 40u 1 40.005u 0 50u 0 50.005u 1)
Bcmp CMP_SOURCE 0 v = v(VDD)*v(CMP_UNIT)
Rcmp CMP_SOURCE CMP_IN 1k
Xcmp CMP_IN 0 0 VDD VDD CMP sky130_fd_sc_hd__buf_1

* CAL_DONE and WAIT held high through kit buffers
Rlogic VDD LOGIC_IN 1k
Xcal_done LOGIC_IN 0 0 VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
Xwait LOGIC_IN 0 0 VDD VDD WAIT sky130_fd_sc_hd__buf_1

* the block on its own meter
Vmeter VDD HOLD_VDD 0
Xdut HOLD_VDD 0 VBP CMP CAL_DONE WAIT POR_N RESET_N TAP_FALL ew_hold

* loads: the logic's reset cell, the reset output, the divider mux
Xpor_load POR_N 0 0 VDD VDD POR_BUF sky130_fd_sc_hd__buf_1
Xreset_load RESET_N 0 0 VDD VDD RESET_LOAD sky130_fd_sc_hd__inv_1
Creset_load RESET_N 0 20f
Xdivider VDD 0 TAP_FALL VTAP ew_divider

.control
set num_threads=1
save v(VDD) v(HALF) v(CMP) v(POR_N) v(RESET_N) i(Vmeter) i(Vbias_meter)
tran 5n 80u 0 20n

* run by eupnea.model, which sets vpor to the POR_N release that bench/hold.sp found on its slow ramp
set vpor = 1.38
meas tran supply_pass when v(VDD)=$vpor rise=1
meas tran por_rise when v(POR_N)=v(HALF) rise=1 td=$&supply_pass
meas tran cmp_fall when v(CMP)=v(HALF) fall=1 td=39u
meas tran reset_fall when v(RESET_N)=v(HALF) fall=1 td=39u
meas tran cmp_rise when v(CMP)=v(HALF) rise=1 td=49u
meas tran reset_rise when v(RESET_N)=v(HALF) rise=1 td=49u
meas tran hold_current avg i(Vmeter) from=30u to=38u
meas tran bias_current avg i(Vbias_meter) from=30u to=38u
let assert_ns = (reset_fall - cmp_fall)*1e9
let release_us = (reset_rise - cmp_rise)*1e6
let por_delay_us = (por_rise - supply_pass)*1e6
let i_hold = hold_current*1e6
let i_bias = bias_current*1e6
print assert_ns release_us por_delay_us i_hold i_bias
.endc

.end
