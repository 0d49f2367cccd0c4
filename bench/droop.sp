Eupnea-Watch bias restart after supply droops of several depths and edges

* supply: 10 us ramp from 0 V, then a droop every 70 us from 40 us on
*   slow_200, slow_500, slow_800, slow_1000  5 us down, 10 us held, 10 us back
*   fast_200, fast_500, fast_800             0.5 us down, 10 us held, 0.5 us back
*   brief_200                                0.5 us down, 1 us held, 0.5 us back
*   fall_500                                 0.5 us down, 10 us held, 10 us back
*   rise_200                                 5 us down, 10 us held, 5 us back
Vsupply SUPPLY 0 pwl(0 0 10u {vdd}
+ 40u {vdd} 45u 0.2 55u 0.2 65u {vdd}
+ 110u {vdd} 115u 0.5 125u 0.5 135u {vdd}
+ 180u {vdd} 185u 0.8 195u 0.8 205u {vdd}
+ 250u {vdd} 255u 1.0 265u 1.0 275u {vdd}
+ 320u {vdd} 320.5u 0.2 330.5u 0.2 331u {vdd}
+ 390u {vdd} 390.5u 0.5 400.5u 0.5 401u {vdd}
+ 460u {vdd} 460.5u 0.8 470.5u 0.8 471u {vdd}
+ 530u {vdd} 530.5u 0.2 531.5u 0.2 532u {vdd}
+ 600u {vdd} 600.5u 0.5 610.5u 0.5 620.5u {vdd}
+ 670u {vdd} 675u 0.2 685u 0.2 690u {vdd} 740u {vdd})
Rsupply SUPPLY VDD 1

* block under test
Xdut VDD 0 VBN VBP VCN VCP ew_bias

* bias-line loads of the whole monitor
Xloads VDD 0 VBN VBP VCN VCP bias_loads
.include bench/bias_loads.spice

* power-amplifier channel's local bias, off unless pa_en = 1, with the second core's lines loaded as
* the shared ones are
.param pa_en=0
Bpa_en PA_EN 0 v = {pa_en} * v(VDD)
Xpa_bias VDD 0 VBP PA_EN VBN2 VBP2 VCN2 VCP2 ew_pa_bias
Xloads_pa VDD 0 VBN2 VBP2 VCN2 VCP2 bias_loads

* mirrored unit current: a cascoded unit sink, as the comparator uses it
Vsense VDD COPY_TOP 0
Rcopy COPY_TOP COPY_DRAIN 1meg
XMCOPY_C COPY_DRAIN VCN COPY_SINK 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCOPY COPY_SINK VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(VDD) i(Vsense)
tran 10n 740u 0 20n
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(VDD) i(Vsense)
.endc

.end
