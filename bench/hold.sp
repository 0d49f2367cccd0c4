Eupnea-Watch reset hold on slow and fast supply ramps

* supply through its source resistance
* The slow run rises and falls at about 0.35 mV/us, slow enough that the release delay and the
* string's own capacitance move the measured V_POR by only a few mV. The fast run is the 10 us
* ramp from 0 V.
.param rise_time=5m top_time=20u
Vsupply SUPPLY 0 pwl(0 0 {rise_time} {vdd} {rise_time+top_time} {vdd} {2*rise_time+top_time} 0)
Rsupply SUPPLY VDD 1
Bhalf HALF 0 v = v(VDD)/2

* bias
Xbias VDD 0 VBN VBP VCN VCP ew_bias

* logic inputs held high through kit buffers
Rlogic VDD LOGIC_IN 1k
Xcmp LOGIC_IN 0 0 VDD VDD CMP sky130_fd_sc_hd__buf_1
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
save v(VDD) v(HALF) v(POR_N) v(RESET_N) v(xdut.bias_ok) i(Vmeter)

* slow ramp up and down
* The crossings are searched from about 0.65 V up, where the kit cells can drive POR_N at all.
* The step is held to 200 ns because a 1 us step undercounts POR_N pulses of about 100 ns.
tran 200n 10.02m 0 200n
meas tran vpor_rise find v(VDD) when v(POR_N)=v(HALF) rise=1 td=2m
meas tran vpor_fall find v(VDD) when v(POR_N)=v(HALF) fall=1 td=5m
let top = (time ge 5.005m) and (time le 5.015m)
let i_hold = mean(i(Vmeter) * top) / mean(top) * 1e6
print i_hold
* every POR_N edge of the slow run, counted by eupnea.hold
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(VDD) v(POR_N)

* 10 us ramp from 0 V
reset
alterparam rise_time=10u
alterparam top_time=30u
reset
tran 5n 40u 0 20n
let ratio = v(RESET_N) / max(v(VDD), 1e-3)
let held = (v(VDD) ge 1.1) and (v(xdut.bias_ok) lt v(HALF))
let hold_ratio = vecmax(ratio * held)
print hold_ratio
.endc

.end
