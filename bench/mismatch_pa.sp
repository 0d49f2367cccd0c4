* Eupnea-Watch mismatch record of both channels: both calibrated, a slow fall of VPA and of the supply, static sweeps of both codes

* run by eupnea.mismatch_pa, which puts the project's root in place of $ROOT and sets pa_code from the
* sample's seed, so the thirty samples turn through the eight codes
.include header.spice
.include cells.spice
.include $ROOT/spice/ew_monitor.spice
.model ew_cal_logic d_cosim simulation="ivlng" sim_args=["ew_cal_sweep_mismatch_pa.vvp"]

* supply: 10 us ramp, both searches, 1 mV/us fall 1.58 to 1.52 V from 133 us, back to vdd for the
* static sweeps of both codes from 200 us
Vsupply vsup 0 pwl(0 0 10u {vdd} 131u {vdd} 133u 1.58 193u 1.52 198u {vdd} 328u {vdd})
Rsupply vsup vdd 1

* reference: a bandgap that follows the supply up to 1.2 V, then holds 0.9 V
Bref vref_src 0 v = min(0.75*v(vsup), 0.9)
Rref vref_src vref 10k
Cref vref 0 1p

* power-amplifier supply: 2 mV/us fall from 22 mV above the code's nominal trip to 22 mV below it
.param pa_code=0
.param pa_trip={1.13 + 0.06*pa_code}
Vpa_src vpa_src 0 pwl(0 0 10u {vpa} 102u {vpa} 106u {pa_trip + 0.022} 128u {pa_trip - 0.022} 131u {vpa} 328u {vpa})
Rpa vpa_src vpa 1

* PA_SEL from pa_code
.param sel2={floor(pa_code/4)} sel1={floor(pa_code/2) - 2*floor(pa_code/4)} sel0={pa_code - 2*floor(pa_code/2)}
Bsel2 pa_sel2 0 v = {sel2} * v(vsup)
Bsel1 pa_sel1 0 v = {sel1} * v(vsup)
Bsel0 pa_sel0 0 v = {sel0} * v(vsup)

* clock at the supply level, 1 MHz, 5 ns edges
Vclk_unit clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk_src 0 v = v(vsup)*v(clk_unit)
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
save v(vdd) v(vpa) v(reset_n) v(pa_reset_n) v(clk) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cmp2) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4)
tran 5n 328u 0 20n
set wr_singlescale
set wr_vecnames
wrdata mismatch_pa.dat v(vdd) v(vpa) v(reset_n) v(pa_reset_n) v(clk) v(xdut.cal_done) v(xdut.cal2_done) v(xdut.por_n) v(xdut.cmp) v(xdut.cmp2) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4)
.endc
.end
