* Eupnea-Watch model testbench: the power-amplifier channel at code 3, calibrated, then a slow VPA fall

* run by eupnea.model, which writes model_card.spice from the block simulations and puts the
* project's root in place of $ROOT
.include model_card.spice
.include $ROOT/model/ew_monitor_model.spice

* supply: the 10 us ramp of bench/model.sp, then held
Vsupply vsup 0 pwl(0 0 10u {vdd} 200u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* clock at the supply level, 1 MHz, 5 ns edges
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)
Rclk clk_src clk 1k

* VPA: up with the supply, held through both calibrations, then 1.34 V and a fall at 1 mV/us
* through the code-3 trip (0.9 x 432/297 = 1.309 V on the drawn taps)
Vpa_source vpa_src 0 pwl(0 0 10u {vpa} 130u {vpa} 132u 1.34 135u 1.34 195u 1.28 200u 1.28)
Rpa vpa_src vpa 1

* PA_EN high from power-up, PA_SEL at code 3 (011)
Bpa_en pa_en_src 0 v = v(vsup)
Rpa_en pa_en_src pa_en 1k
Bpa_sel pa_sel_src 0 v = v(vsup)
Rpa_sel pa_sel_src pa_sel 1k

Xdut vdd 0 vref clk reset_n vpa pa_en 0 pa_sel pa_sel pa_reset_n ew_monitor_model
Cload reset_n 0 20f
Cpa_load pa_reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(vpa) v(reset_n) v(pa_reset_n) v(xdut.cal_done) v(xdut.cal2) v(xdut.cal2_done) v(xdut.sel3) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4)
tran 5n 200u 0 20n
set wr_singlescale
set wr_vecnames
wrdata model_pa.dat v(vdd) v(vpa) v(reset_n) v(pa_reset_n) v(xdut.cal_done) v(xdut.cal2) v(xdut.cal2_done) v(xdut.sel3) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4)
.endc
.end
