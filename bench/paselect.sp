* Eupnea-Watch power-amplifier channel: trips at codes 0 and 7, PA_SEL changes, assertion with and without the clock

.include spice/ew_monitor.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_cosim.vvp"]

* supply: 10 us ramp, then held
Vsupply vsup 0 pwl(0 0 10u {vdd} 220u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* power-amplifier supply
* Both searches end before 110 us, with code 0 selected. VPA falls at 2 mV/us from 16 mV above code 0's
* nominal trip to 16 mV below it, rises fast to 14 mV above and at 2 mV/us to 46 mV above, then
* steps to 1.60 V, above both trips of code 7, where PA_SEL changes all three bits to code 7 at 150 us.
* Code 7 gets the same fall and rise from 156 us, then VPA falls from 1.70 V to 1.40 V at 0.1 V/us
* from 196 us.
Vpa_src vpa_src 0 pwl(0 0 10u {vpa} 102u {vpa} 110u 1.146 126u 1.114 129u 1.144 145u 1.176 148u 1.600
+ 153u 1.600 156u 1.566 172u 1.534 175u 1.564 191u 1.596 194u 1.700 196u 1.700 199u 1.400 220u 1.400)
Rpa vpa_src vpa 1

* PA_SEL: code 0 until 150 us, then 7, 3 at 201 us and 7 at 210 us
Vsel0_unit sel0_unit 0 pwl(0 0 150u 0 150.005u 1 220u 1)
Vsel1_unit sel1_unit 0 pwl(0 0 150u 0 150.005u 1 220u 1)
Vsel2_unit sel2_unit 0 pwl(0 0 150u 0 150.005u 1 201u 1 201.005u 0 210u 0 210.005u 1 220u 1)
Bsel0 sel0_src 0 v = v(vsup)*v(sel0_unit)
Bsel1 sel1_src 0 v = v(vsup)*v(sel1_unit)
Bsel2 sel2_src 0 v = v(vsup)*v(sel2_unit)
Rsel0 sel0_src pa_sel0 1k
Rsel1 sel1_src pa_sel1 1k
Rsel2 sel2_src pa_sel2 1k

* clock at the supply level, 1 MHz, 5 ns edges
* It stops for good once the decode register takes code 7 after 208 us, so the assertion into a trip
* above VPA that follows must come without a clock.
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)*((time > 208u && v(xdut.sel7) > 0.5*v(vsup)) ? 0 : 1)
Rclk clk_src clk 1k

* channel enabled from power-up
Xdut vdd 0 vref clk reset_n vpa vdd pa_sel2 pa_sel1 pa_sel0 pa_reset_n ew_monitor

* reset loads
Xload reset_n 0 0 vdd vdd reset_load sky130_fd_sc_hd__inv_1
Cload reset_n 0 20f
Xload_pa pa_reset_n 0 0 vdd vdd pa_reset_load sky130_fd_sc_hd__inv_1
Cload_pa pa_reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(vpa) v(reset_n) v(pa_reset_n) v(clk) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.cal2) v(xdut.cmp2) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.por_n)
tran 5n 220u 0 20n
set wr_singlescale
set wr_vecnames
wrdata paselect.dat v(vdd) v(vpa) v(reset_n) v(pa_reset_n) v(clk) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.cal2) v(xdut.cmp2) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.por_n)
.endc
.end
