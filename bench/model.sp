* Eupnea-Watch model testbench: the Verilog-A monitor with ew_cal through the monitor's sequence

* run by eupnea.model, which writes model_card.spice from the block simulations and puts the
* project's root in place of $ROOT
.include model_card.spice
.include $ROOT/model/ew_monitor_model.spice

* supply sequence of bench/monitor.sp
Vsupply vsup 0 pwl(0 0 10u {vdd} 60u {vdd} 62u 1.60 70u 1.60 180u 1.49 310u 1.62
+ 315u 1.8 335u 1.8 339u 1.40 345u 1.40)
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
save v(vdd) v(reset_n) v(clk) i(vsupply) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.wait) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
tran 5n 345u 0 20n
set wr_singlescale
set wr_vecnames
wrdata model.dat v(vdd) v(reset_n) v(clk) i(vsupply) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.wait) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.endc
.end
