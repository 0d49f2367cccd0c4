* Eupnea-Watch logic testbench: ew_cal in d_cosim around the Verilog-A model, one case a run

* run by eupnea.logic once for each case, with case.spice and logic.dat renamed after the case.
* case.spice holds the model card with the case's offset, the supply Vsupply and the clock gate Vgate.
* $ROOT is the project's root.
.include case.spice
.include $ROOT/model/ew_monitor_model.spice

Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* clock at the supply level, 1 MHz, 5 ns edges, stopped while the gate is low
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)*v(clk_gate)
Rclk clk_src clk 1k

Xdut vdd 0 vref clk reset_n ew_monitor_model
Cload reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.wait) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
tran 5n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.wait) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.endc
.end
