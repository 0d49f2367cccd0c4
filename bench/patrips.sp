* Eupnea-Watch power-amplifier channel: falling and rising trips at the eight codes, PA_SEL changes, assertion

.include spice/ew_monitor.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_cosim.vvp"]

* supply: 10 us ramp, then held
Vsupply vsup 0 pwl(0 0 10u {vdd} 570u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* power-amplifier supply
* Both searches end before 110 us. Then for code k from 0 to 7, 54 us each, with F the code's nominal
* falling trip: PA_SEL takes k with VPA at F + 82 mV, above both trips of codes k - 1 and k; VPA falls
* fast to F + 22 mV, at 2 mV/us to F - 22 mV, rises fast to F + 12 mV and at 2 mV/us to F + 52 mV.
* After code 7 it falls from 1.692 V to 1.40 V at 0.1 V/us.
Vpa_src vpa_src 0 pwl(0 0 10u {vpa} 102u {vpa} 110u 1.212 115u 1.152 137u 1.108 140.4u 1.142
+ 160.4u 1.182 164u 1.272 169u 1.212 191u 1.168 194.4u 1.202 214.4u 1.242 218u 1.332 223u 1.272
+ 245u 1.228 248.4u 1.262 268.4u 1.302 272u 1.392 277u 1.332 299u 1.288 302.4u 1.322 322.4u 1.362
+ 326u 1.452 331u 1.392 353u 1.348 356.4u 1.382 376.4u 1.422 380u 1.512 385u 1.452 407u 1.408
+ 410.4u 1.442 430.4u 1.482 434u 1.572 439u 1.512 461u 1.468 464.4u 1.502 484.4u 1.542 488u 1.632
+ 493u 1.572 515u 1.528 518.4u 1.562 538.4u 1.602 542u 1.692 544.92u 1.400 570u 1.400)
Rpa vpa_src vpa 1

* PA_SEL: code 0 until 164 us, then 1 to 7 every 54 us, 3 at 547 us and 7 at 558 us
Vsel0_unit sel0_unit 0 pwl(0 0 164u 0 164.005u 1 218u 1 218.005u 0 272u 0 272.005u 1 326u 1 326.005u 0
+ 380u 0 380.005u 1 434u 1 434.005u 0 488u 0 488.005u 1 570u 1)
Vsel1_unit sel1_unit 0 pwl(0 0 218u 0 218.005u 1 326u 1 326.005u 0 434u 0 434.005u 1 570u 1)
Vsel2_unit sel2_unit 0 pwl(0 0 326u 0 326.005u 1 547u 1 547.005u 0 558u 0 558.005u 1 570u 1)
Bsel0 sel0_src 0 v = v(vsup)*v(sel0_unit)
Bsel1 sel1_src 0 v = v(vsup)*v(sel1_unit)
Bsel2 sel2_src 0 v = v(vsup)*v(sel2_unit)
Rsel0 sel0_src pa_sel0 1k
Rsel1 sel1_src pa_sel1 1k
Rsel2 sel2_src pa_sel2 1k

* clock at the supply level, 1 MHz, 5 ns edges
* It stops for good once the decode register takes code 7 after 555 us, so the assertion into a trip
* above VPA that follows must come without a clock.
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)*((time > 555u && v(xdut.sel7) > 0.5*v(vsup)) ? 0 : 1)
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
tran 5n 570u 0 20n
set wr_singlescale
set wr_vecnames
wrdata patrips.dat v(vdd) v(vpa) v(reset_n) v(pa_reset_n) v(clk) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.cal2) v(xdut.cmp2) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.por_n)
.endc
.end
