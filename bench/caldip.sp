* Eupnea-Watch calibration with a supply dip to 1.1 V during the search, then a static code sweep

.include spice/ew_monitor.spice
.include bench/monitor_without_pa.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_sweep_dip.vvp"]

* supply: 10 us ramp, the search starts, a 25 us dip to 1.1 V from 25 us, recovery, static sweep from 110 us
Vsupply vsup 0 pwl(0 0 10u {vdd} 25u {vdd} 26u 1.1 50u 1.1 51u {vdd} 240u {vdd})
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
save v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
tran 5n 240u 0 20n
set wr_singlescale
set wr_vecnames
wrdata caldip.dat v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.endc
.end
