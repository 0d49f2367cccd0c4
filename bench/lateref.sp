* Eupnea-Watch late reference: calibrate with VREF held at 0 V until ref_delay, then a slow fall

.include spice/ew_monitor.spice
.include bench/monitor_without_pa.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_cosim.vvp"]

* supply: 10 us ramp, calibration, 1 mV/us fall from 1.60 to 1.49 V
Vsupply vsup 0 pwl(0 0 10u {vdd} 65u {vdd} 67u 1.60 70u 1.60 180u 1.49)
Rsupply vsup vdd 1

* reference, held at 0 V until ref_delay
.param ref_delay=0
Vref_on ref_on 0 pwl(0 0 {ref_delay+1n} 0 {ref_delay+2n} 1)
Bref vref_src 0 v = min(0.75*v(vsup), 0.9) * v(ref_on)
Rref vref_src vref 10k
Cref vref 0 1p

* clock at the supply level, 1 MHz, 5 ns edges
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)
Rclk clk_src clk 1k

* power-amplifier channel off, its supply at the corner's level
Vpa vpa 0 {vpa}
Xdut vdd 0 vref clk reset_n vpa 0 0 0 0 pa_reset_n ew_monitor_without_pa

* reset load
Xload reset_n 0 0 vdd vdd reset_load sky130_fd_sc_hd__inv_1
Cload reset_n 0 20f

Bhalf half 0 v = 0.5*v(vdd)

.control
set num_threads=1
save v(vdd) v(half) v(vref) v(reset_n) v(xdut.por_n) v(xdut.cal) v(xdut.cal_done) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
tran 5n 180u 0 20n

meas tran t_por find time when v(xdut.por_n)=v(half) rise=1
meas tran t_cal find time when v(xdut.cal)=v(half) rise=1
meas tran t_done find time when v(xdut.cal_done)=v(half) rise=1
meas tran bit4 find v(xdut.d4) at=65u
meas tran bit3 find v(xdut.d3) at=65u
meas tran bit2 find v(xdut.d2) at=65u
meas tran bit1 find v(xdut.d1) at=65u
meas tran bit0 find v(xdut.d0) at=65u
meas tran vtrip_fall find v(vdd) when v(reset_n)=v(half) fall=1 td=70u
let supply = v(vdd)[length(v(vdd)) - 1]
let code = 16*(bit4 gt supply/2) + 8*(bit3 gt supply/2) + 4*(bit2 gt supply/2) + 2*(bit1 gt supply/2) + (bit0 gt supply/2)
let por_us = t_por*1e6
let cal_us = t_cal*1e6
let done_us = t_done*1e6
print code vtrip_fall por_us cal_us done_us
.endc
.end
