* Eupnea-Watch power-amplifier channel: second search with a supply sag during it, then a static sweep of its code

.include spice/ew_monitor.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_sweep_pacal.vvp"]

* supply: 10 us ramp, both searches, a sag to 1.45 V from 76 us during the second search, recovery,
* the second search again, static sweep of the second code from 142 us
Vsupply vsup 0 pwl(0 0 10u {vdd} 76u {vdd} 78u 1.45 82u 1.45 84u {vdd} 274u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* power-amplifier supply at the corner's level, code 3
Vpa_src vpa_src 0 pwl(0 0 10u {vpa} 274u {vpa})
Rpa vpa_src vpa 1
Bsel sel_src 0 v = v(vsup)
Rsel sel_src pa_sel 1k

* clock at the supply level, 1 MHz, 5 ns edges
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)
Rclk clk_src clk 1k

* channel enabled from power-up
Xdut vdd 0 vref clk reset_n vpa vdd 0 pa_sel pa_sel pa_reset_n ew_monitor

* reset loads
Xload reset_n 0 0 vdd vdd reset_load sky130_fd_sc_hd__inv_1
Cload reset_n 0 20f
Xload_pa pa_reset_n 0 0 vdd vdd pa_reset_load sky130_fd_sc_hd__inv_1
Cload_pa pa_reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(reset_n) v(pa_reset_n) v(clk) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.cal2) v(xdut.cmp2) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.por_n)
tran 5n 274u 0 20n
set wr_singlescale
set wr_vecnames
wrdata pacal.dat v(vdd) v(reset_n) v(pa_reset_n) v(clk) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.cal2) v(xdut.cmp2) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.por_n)
.endc
.end
