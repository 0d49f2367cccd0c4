* Eupnea-Watch power-amplifier channel: falling and rising trips at the eight codes, PA_SEL changes, assertion

.include spice/ew_monitor.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_cosim.vvp"]

* supply: 10 us ramp, then held
Vsupply vsup 0 pwl(0 0 10u {vdd} 460u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* power-amplifier supply
* Both searches end before 110 us. Then for code k from 0 to 7, 40 us each, with F the code's nominal
* falling trip: PA_SEL takes k with VPA at F + 76 mV, above both trips of codes k - 1 and k; VPA falls
* fast to F + 16 mV, at 2 mV/us to F - 16 mV, rises fast to F + 14 mV and at 2 mV/us to F + 46 mV.
* After code 7 it falls from 1.70 V to 1.40 V at 0.1 V/us from 435 us.
Vpa_src vpa_src 0 pwl(0 0 10u {vpa} 102u {vpa} 110u 1.206 113u 1.146 129u 1.114 132u 1.144 148u 1.176
+ 150u 1.266 153u 1.206 169u 1.174 172u 1.204 188u 1.236 190u 1.326 193u 1.266 209u 1.234 212u 1.264
+ 228u 1.296 230u 1.386 233u 1.326 249u 1.294 252u 1.324 268u 1.356 270u 1.446 273u 1.386 289u 1.354
+ 292u 1.384 308u 1.416 310u 1.506 313u 1.446 329u 1.414 332u 1.444 348u 1.476 350u 1.566 353u 1.506
+ 369u 1.474 372u 1.504 388u 1.536 390u 1.626 393u 1.566 409u 1.534 412u 1.564 428u 1.596 430u 1.686
+ 433u 1.700 435u 1.700 438u 1.400 460u 1.400)
Rpa vpa_src vpa 1

* PA_SEL: code 0 until 150 us, then 1 to 7 every 40 us, 3 at 440 us and 7 at 450 us
Vsel0_unit sel0_unit 0 pwl(0 0 150u 0 150.005u 1 190u 1 190.005u 0 230u 0 230.005u 1 270u 1 270.005u 0
+ 310u 0 310.005u 1 350u 1 350.005u 0 390u 0 390.005u 1 460u 1)
Vsel1_unit sel1_unit 0 pwl(0 0 190u 0 190.005u 1 270u 1 270.005u 0 350u 0 350.005u 1 460u 1)
Vsel2_unit sel2_unit 0 pwl(0 0 270u 0 270.005u 1 440u 1 440.005u 0 450u 0 450.005u 1 460u 1)
Bsel0 sel0_src 0 v = v(vsup)*v(sel0_unit)
Bsel1 sel1_src 0 v = v(vsup)*v(sel1_unit)
Bsel2 sel2_src 0 v = v(vsup)*v(sel2_unit)
Rsel0 sel0_src pa_sel0 1k
Rsel1 sel1_src pa_sel1 1k
Rsel2 sel2_src pa_sel2 1k

* clock at the supply level, 1 MHz, 5 ns edges
* It stops for good once the decode register takes code 7 after 446 us, so the assertion into a trip
* above VPA that follows must come without a clock.
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)*((time > 446u && v(xdut.sel7) > 0.5*v(vsup)) ? 0 : 1)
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
tran 5n 460u 0 20n
set wr_singlescale
set wr_vecnames
wrdata patrips.dat v(vdd) v(vpa) v(reset_n) v(pa_reset_n) v(clk) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.cal2) v(xdut.cmp2) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.por_n)
.endc
.end
