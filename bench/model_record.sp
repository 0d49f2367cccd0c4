* Eupnea-Watch model record: power-up, calibration and one fall at fall_rate (V/s)

* run by eupnea.records, which writes model_card.spice, sets fall_rate and puts the project's root
* in place of $ROOT
.include model_card.spice
.param fall_rate=1e3
.param fall_end={70u + 0.2/fall_rate}
.include $ROOT/model/ew_monitor_model.spice

* supply: 10 us ramp, calibration, 1.60 V from 62 us, then down to 1.40 V at fall_rate
Vsupply vsup 0 pwl(0 0 10u {vdd} 60u {vdd} 62u 1.60 70u 1.60 {fall_end} 1.40 {fall_end + 10u} 1.40)
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* clock at the supply level, 1 MHz, 5 ns edges
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)
Rclk clk_src clk 1k

* power-amplifier channel off, its supply at the corner's
Vpa vpa 0 {vpa}
Vpa_en pa_en 0 0
Vpa_sel pa_sel 0 0

Xdut vdd 0 vref clk reset_n vpa pa_en pa_sel pa_sel pa_sel pa_reset_n ew_monitor_model
Cload reset_n 0 20f
Cpa_load pa_reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(reset_n) v(xdut.cal_done) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
tran 5n 290u 0 20n
set wr_singlescale
set wr_vecnames
wrdata record.dat v(vdd) v(reset_n) v(xdut.cal_done) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.endc
.end
