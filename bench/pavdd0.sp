* Eupnea-Watch power-amplifier channel: VPA with VDD at 0 V or floating, and VDD with VPA floating

.include spice/ew_monitor.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_cosim.vvp"]

* Icarus serves one d_cosim instance a run, so the three cases follow one another on one monitor:
*   0 to 20 us   VPA at 1.98 V, VDD held at 0 V
*   20 to 40 us  VPA at 1.98 V, VDD floating, tied to VSS through 1 Mohm
*   40 to 80 us  VDD up to vdd with PA_EN high, VPA floating from 45 us, tied to VSS through 1 Mohm
* The clock stays low, so the decode register keeps code 0 from reset and one tap switch is on.
.model ew_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* VPA at the top of its range, then left floating
Vpa_src vpa_src 0 pwl(0 0 5u 1.98 80u 1.98)
Vpa_connect pa_connect 0 pwl(0 1 45u 1 45.01u 0 80u 0)
Spa vpa_src vpa pa_connect 0 ew_switch
Rvpa_open vpa 0 1meg
Vsense_vpa vpa vpa_pin 0

* VDD held at 0 V, then floating, then up to vdd
Vdd_src vdd_src 0 pwl(0 0 40u 0 45u {vdd} 80u {vdd})
Vdd_connect dd_connect 0 pwl(0 1 20u 1 20.01u 0 40u 0 40.01u 1 80u 1)
Vsense_vdd vdd_src vdd_switch 0
Sdd vdd_switch vdd dd_connect 0 ew_switch
Rvdd_open vdd 0 1meg

* reference: a bandgap on VDD
Bref vref_src 0 v = min(0.75*v(vdd), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

Xdut vdd 0 vref 0 reset_n vpa_pin vdd 0 0 0 pa_reset_n ew_monitor

.control
set num_threads=1
tran 10n 80u 0 50n
meas tran i_zero avg i(vsense_vpa) from=12u to=20u
meas tran i_vdd avg i(vsense_vdd) from=12u to=20u
meas tran i_float avg i(vsense_vpa) from=32u to=40u
meas tran v_float avg v(vdd) from=32u to=40u
meas tran v_open avg v(vpa) from=70u to=80u
let i_vpa_vdd_zero_na = i_zero * 1e9
let i_into_vdd_na = -i_vdd * 1e9
let i_vpa_vdd_float_na = i_float * 1e9
let vdd_float_mv = v_float * 1e3
let vpa_open_mv = v_open * 1e3
print i_vpa_vdd_zero_na i_into_vdd_na i_vpa_vdd_float_na vdd_float_mv vpa_open_mv
.endc
.end
