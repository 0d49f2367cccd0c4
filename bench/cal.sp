* Eupnea-Watch calibration testbench: search to CAL_DONE, then a static sweep of the 32 codes

* run by eupnea.cal, which puts the project's root in place of $ROOT
.include header.spice
.include cells.spice
.include $ROOT/spice/ew_monitor.spice
.include $ROOT/bench/monitor_without_pa.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["ew_cal_sweep_cal.vvp"]

* supply: 10 us ramp, then held for the search and the sweep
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

* power-amplifier channel off, its supply at the corner's level
Vpa vpa 0 {vpa}
Xdut vdd 0 vref clk reset_n vpa 0 0 0 0 pa_reset_n ew_monitor_without_pa

* reset load
Xload reset_n 0 0 vdd vdd reset_load sky130_fd_sc_hd__inv_1
Cload reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
tran 5n 200u 0 20n
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(vdd) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.endc
.end
