* Eupnea-Watch logic testbench: ew_cal in d_cosim around the Verilog-A model, one case a run

* run by eupnea.logic once for each case, with case.spice, logic.dat and the stop time set for the case.
* case.spice holds the model card with the case's offsets, the supplies Vsupply and Vpa, the clock gate
* Vgate, and the unit levels of the PA_EN and PA_SEL pins. $ROOT is the project's root.
.include case.spice
.include $ROOT/model/ew_monitor_model.spice

Rsupply vsup vdd 1
Rpa vpa_src vpa 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* clock at the supply level, 1 MHz, 5 ns edges, stopped while the gate is low
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)*v(clk_gate)
Rclk clk_src clk 1k

* PA_EN and PA_SEL pins at the supply level
Bpa_en pa_en_src 0 v = v(vsup)*v(pa_en_unit)
Rpa_en pa_en_src pa_en 1k
Bsel2 sel2_src 0 v = v(vsup)*v(sel2_unit)
Rsel2 sel2_src pa_sel2 1k
Bsel1 sel1_src 0 v = v(vsup)*v(sel1_unit)
Rsel1 sel1_src pa_sel1 1k
Bsel0 sel0_src 0 v = v(vsup)*v(sel0_unit)
Rsel0 sel0_src pa_sel0 1k

Xdut vdd 0 vref clk reset_n vpa pa_en pa_sel2 pa_sel1 pa_sel0 pa_reset_n ew_monitor_model
Cload reset_n 0 20f
Cload_pa pa_reset_n 0 20f

.control
set num_threads=1
save v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.wait) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
+ v(vpa) v(pa_en) v(pa_sel2) v(pa_sel1) v(pa_sel0) v(pa_reset_n) v(xdut.cmp2) v(xdut.cal2) v(xdut.cal2_done)
+ v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
+ v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
tran 5n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(vdd) v(reset_n) v(clk) v(xdut.cal_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cal) v(xdut.wait) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
+ v(vpa) v(pa_en) v(pa_sel2) v(pa_sel1) v(pa_sel0) v(pa_reset_n) v(xdut.cmp2) v(xdut.cal2) v(xdut.cal2_done)
+ v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
+ v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
.endc
.end
