* Eupnea-Watch mismatch testbench: calibrate, trimmed and untrimmed slow falls, static code sweep

.include spice/ew_monitor.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ew_cal_sweep_mismatch.vvp"]

* supply sequence
* 10 us ramp and calibration, 1 mV/us fall 1.60 to 1.49 V with the search's code, then two 2 mV/us
* falls 1.60 to 1.50 V, with 01111 forced from 190 to 255 us and 10000 from 262 to 327 us, then back
* to vdd for the static sweep from 337 us
Vsupply vsup 0 pwl(0 0 10u {vdd} 65u {vdd} 67u 1.60 70u 1.60 180u 1.49 185u 1.70 195u 1.70 200u 1.60
+ 250u 1.50 255u 1.70 265u 1.70 270u 1.60 320u 1.50 325u {vdd} 467u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
* ref_delay holds it at 0 V for a while, for the late-reference record outside CI
.param ref_delay=0
Bref vref_src 0 v = min(0.75*v(vsup), 0.9) * u(time - ref_delay)
Rref vref_src vref 10k
Cref vref 0 1p

* clock at the supply level, 1 MHz, 5 ns edges
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)
Rclk clk_src clk 1k

Xdut vdd 0 vref clk reset_n ew_monitor

* reset load
Xload reset_n 0 0 vdd vdd reset_load sky130_fd_sc_hd__inv_1
Cload reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
tran 5n 467u 0 20n
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.endc
.end
