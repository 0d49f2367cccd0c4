Eupnea-Watch power-amplifier reset gate: assertion, release filter and supply current

* supply ramp through its source resistance
Vsupply SUPPLY 0 PWL(0 0 10u {vdd})
Rsupply SUPPLY VDD 1

* shared bias with the whole monitor's loads
Xbias VDD 0 VBN VBP VCN VCP ew_bias
Xloads VDD 0 VBN VBP VCN VCP bias_loads
.include bench/bias_loads.spice

* inputs through kit buffers on VDD
* CMP2 falls at 30 us, pulses high for 0.5 us at 32 us and returns at 36 us, RESET_N is low from
* 45 to 47 us, CAL2_DONE rises at 20 us and PA_EN falls at 55 us
.param edge = 5n
Vcmp CMP_IN 0 PWL(0 0 15u 0 {15u + edge} {vdd} 30u {vdd} {30u + edge} 0 32u 0 {32u + edge} {vdd} 32.5u {vdd}
+ {32.5u + edge} 0 36u 0 {36u + edge} {vdd})
Vreset RESET_IN 0 PWL(0 0 15u 0 {15u + edge} {vdd} 45u {vdd} {45u + edge} 0 47u 0 {47u + edge} {vdd})
Ven EN_IN 0 PWL(0 0 15u 0 {15u + edge} {vdd} 55u {vdd} {55u + edge} 0)
Vdone DONE_IN 0 PWL(0 0 20u 0 {20u + edge} {vdd} 55u {vdd} {55u + edge} 0)
Xcmp CMP_IN 0 0 VDD VDD CMP2 sky130_fd_sc_hd__buf_1
Xreset RESET_IN 0 0 VDD VDD RESET_N sky130_fd_sc_hd__buf_1
Xen EN_IN 0 0 VDD VDD PA_EN sky130_fd_sc_hd__buf_1
Xdone DONE_IN 0 0 VDD VDD CAL2_DONE sky130_fd_sc_hd__buf_1

* block under test, its supply current sensed on its own
Viq VDD VDD_GATE 0
Xdut VDD_GATE 0 VBP CMP2 RESET_N PA_EN CAL2_DONE PA_RESET_N TAP_FALL2 ew_pa_gate

* PA_RESET_N load as RESET_N's: a kit inverter and 20 fF
Xload PA_RESET_N 0 0 VDD VDD RESET_LOAD sky130_fd_sc_hd__inv_1
Cload PA_RESET_N 0 20f

.control
set num_threads=1
save v(VDD) v(CMP2) v(RESET_N) v(PA_EN) v(CAL2_DONE) v(PA_RESET_N) v(TAP_FALL2) i(Viq)
tran 5n 60u 0 10n
let half = v(VDD)[length(v(VDD)) - 1] / 2
set half = "$&half"

* release after the last input rises, three times
meas tran done_at when v(CAL2_DONE)=$half rise=1
meas tran release1 when v(PA_RESET_N)=$half rise=1
meas tran cmp_back when v(CMP2)=$half rise=3
meas tran release2 when v(PA_RESET_N)=$half rise=2
meas tran reset_back when v(RESET_N)=$half rise=2
meas tran release3 when v(PA_RESET_N)=$half rise=3
let release_us = (release1 - done_at) * 1e6
let release_cmp_us = (release2 - cmp_back) * 1e6
let release_reset_us = (release3 - reset_back) * 1e6
print release_us release_cmp_us release_reset_us

* assertion delays, from CMP2, RESET_N and PA_EN
meas tran cmp_fall when v(CMP2)=$half fall=1
meas tran assert1 when v(PA_RESET_N)=$half fall=1
meas tran reset_fall when v(RESET_N)=$half fall=1
meas tran assert2 when v(PA_RESET_N)=$half fall=2
meas tran en_fall when v(PA_EN)=$half fall=1
meas tran assert3 when v(PA_RESET_N)=$half fall=3
let assert_cmp_ns = (assert1 - cmp_fall) * 1e9
let assert_reset_ns = (assert2 - reset_fall) * 1e9
let assert_en_ns = (assert3 - en_fall) * 1e9
print assert_cmp_ns assert_reset_ns assert_en_ns

* the 0.5 us CMP2 pulse must not release
meas tran pulse_level max v(PA_RESET_N) from=32u to=35.5u
print pulse_level

* TAP_FALL2 follows PA_RESET_N, apart from the edges
let differ = abs(v(TAP_FALL2) - v(PA_RESET_N))
meas tran tap_differ avg differ from=12u to=60u
print tap_differ

* supply current, released and with PA_EN low
meas tran on_level avg i(Viq) from=40u to=44u
meas tran off_level avg i(Viq) from=58u to=60u
meas tran held_level avg i(Viq) from=12u to=15u
let i_released_na = on_level * 1e9
let i_off_na = off_level * 1e9
print i_released_na i_off_na
.endc

.end
