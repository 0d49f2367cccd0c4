* Eupnea-Watch power-amplifier channel: PA_EN off and on, the main channel through its edges, supply currents

.include spice/ew_monitor.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_cosim.vvp"]

* supply: 10 us ramp, then held
Vsupply vsup 0 pwl(0 0 10u {vdd} 210u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* power-amplifier supply at the corner's level, with code 0 selected
Vpa_src vpa_src 0 pwl(0 0 10u {vpa} 210u {vpa})
Rpa vpa_src vpa 1

* PA_EN: on at 60 us, off at 124 us, on at 136 us, off at 146 us during the search, on again at 151 us
Ven_unit en_unit 0 pwl(0 0 60u 0 60.005u 1 124u 1 124.005u 0 136u 0 136.005u 1 146u 1 146.005u 0
+ 151u 0 151.005u 1 210u 1)
Ben en_src 0 v = v(vsup)*v(en_unit)
Ren en_src pa_en 1k

* clock at the supply level, 1 MHz, 5 ns edges
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)
Rclk clk_src clk 1k

Xdut vdd 0 vref clk reset_n vpa pa_en 0 0 0 pa_reset_n ew_monitor

* reset loads
Xload reset_n 0 0 vdd vdd reset_load sky130_fd_sc_hd__inv_1
Cload reset_n 0 20f
Xload_pa pa_reset_n 0 0 vdd vdd pa_reset_load sky130_fd_sc_hd__inv_1
Cload_pa pa_reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(vpa) v(pa_en) v(reset_n) v(pa_reset_n) v(clk) i(vsupply) i(vpa_src) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.cal2) v(xdut.por_n)
tran 5n 210u 0 20n
set wr_singlescale
set wr_vecnames
wrdata paenable.dat v(vdd) v(vpa) v(pa_en) v(reset_n) v(pa_reset_n) v(clk) i(vsupply) i(vpa_src) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.cal2) v(xdut.por_n)
.endc
.end
