* Eupnea-Watch slow power-up and a sag to 1.1 V with the reference lost below 1.2 V

.include spice/ew_monitor.spice
.include bench/monitor_without_pa.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_sweep_sag.vvp"]

* supply: 0 to vdd in 400 us (40 to 50 us between 1.0 and 1.2 V), down to 1.1 V from 450 us in 7 us,
* held 40 us, back up in 7 us, static sweep from 580 us
Vsupply vsup 0 pwl(0 0 400u {vdd} 450u {vdd} 457u 1.1 497u 1.1 504u {vdd} 710u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that gives nothing below 1.2 V and 0.9 V above
Bref vref_src 0 v = v(vsup) > 1.2 ? 0.9 : 0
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
tran 5n 710u 0 20n
set wr_singlescale
set wr_vecnames
wrdata sag.dat v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.endc
.end
