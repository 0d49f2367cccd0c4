Eupnea-Watch comparator decision time with a large overdrive, for the model

* run by eupnea.model, which sets threshold to the code-16 balance that bench/comparator.sp found
.param threshold=0.9 overdrive=5m

Vsupply VDD 0 {vdd}
Xbias VDD 0 VBN VBP VCN VCP ew_bias

* reference, and the tap through the divider's source resistance
* VTAP sits the overdrive below the balance for the falling step, above it for the rising step.
Vref_source REF_SOURCE 0 0.9
Rref REF_SOURCE VREF 10k
Cref VREF 0 1p
Vtap_source TAP_SOURCE 0 pwl(0 {threshold - overdrive} 10u {threshold - overdrive} 10.005u {threshold + overdrive})
Rtap TAP_SOURCE VTAP 300k

* code 0 until 1 us (CMP high), 16 until 11 us, 31 until 16 us (CMP low), then 16 again
Vcal CAL_SOURCE 0 0
Vd0 D0_SOURCE 0 PWL(0 0 11u 0 11.005u {vdd} 16u {vdd} 16.005u 0)
Vd1 D1_SOURCE 0 PWL(0 0 11u 0 11.005u {vdd} 16u {vdd} 16.005u 0)
Vd2 D2_SOURCE 0 PWL(0 0 11u 0 11.005u {vdd} 16u {vdd} 16.005u 0)
Vd3 D3_SOURCE 0 PWL(0 0 11u 0 11.005u {vdd} 16u {vdd} 16.005u 0)
Vd4 D4_SOURCE 0 PWL(0 0 1u 0 1.005u {vdd})
Xbuf_cal CAL_SOURCE 0 0 VDD VDD CAL sky130_fd_sc_hd__buf_1
Xbuf_d0 D0_SOURCE 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_1
Xbuf_d1 D1_SOURCE 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_1
Xbuf_d2 D2_SOURCE 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_1
Xbuf_d3 D3_SOURCE 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_1
Xbuf_d4 D4_SOURCE 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_1

Xcore VDD 0 VTAP VREF CAL VBN VBP VCN VCP D0 D1 D2 D3 D4 OUT ew_core
Xstage2 VDD 0 OUT VBP CMP ew_stage2
Xload_buf CMP 0 0 VDD VDD CMP_BUF sky130_fd_sc_hd__buf_1
Xload_gate CMP CMP_BUF 0 0 VDD VDD LOAD_Y sky130_fd_sc_hd__nand2_1
Cload_wire CMP 0 3f
Cout_wire OUT 0 1f

.control
set num_threads=1
save v(CMP) v(D4) v(D0) v(VDD)
tran 2n 22u 0 10n
let half = v(VDD)[0]/2
meas tran fall_time trig v(D4) val=$&half rise=1 targ v(CMP) val=$&half fall=1
meas tran rise_time trig v(D0) val=$&half fall=1 targ v(CMP) val=$&half td=16u rise=1
let t_fall_big_us = fall_time*1e6
let t_rise_big_us = rise_time*1e6
print t_fall_big_us t_rise_big_us
.endc

.end
