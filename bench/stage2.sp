Eupnea-Watch second stage testbench: input threshold and delay into the reset hold

Vsupply VDD 0 {vdd}

* bias
Xbias VDD 0 VBN VBP VCN VCP ew_bias

* input through a 10 Mohm source, as from the preamplifier's cascoded output
* The source rests at 0.6 V for the DC sweep and steps across the preamplifier's output range,
* 0.3 to 1.2 V, for the delay run.
Vin IN_STATIC 0 0.6
Vin_step IN_SOURCE IN_STATIC PWL(0 0 1u 0 1.005u -0.3 5u -0.3 5.005u 0.6 9u 0.6 9.005u -0.3)
Rin IN_SOURCE IN 10meg
Cin_wire IN 0 1f

Xstage2 VDD 0 IN VBP CMP ew_stage2

* CMP load as in the monitor: the reset hold, the buffer to the logic and the wire between them
Rlogic VDD LOGIC_IN 1k
Xcal_done LOGIC_IN 0 0 VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
Xwait LOGIC_IN 0 0 VDD VDD WAIT sky130_fd_sc_hd__buf_1
Xhold VDD 0 VBP CMP CAL_DONE WAIT POR_N RESET_N TAP_FALL ew_hold
Xpor_load POR_N 0 0 VDD VDD POR_BUF sky130_fd_sc_hd__buf_1
Xreset_load RESET_N 0 0 VDD VDD RESET_LOAD sky130_fd_sc_hd__inv_1
Xtap_load TAP_FALL 0 0 VDD VDD TAP_LOAD sky130_fd_sc_hd__inv_1
Xload_buf CMP 0 0 VDD VDD CMP_BUF sky130_fd_sc_hd__buf_1
Cload_wire CMP 0 3f

.control
set num_threads=1
save v(in) v(cmp) v(vdd)
op
let half = v(vdd)/2
set half = "$&half"

* threshold
dc Vin 0 $&v(vdd) 1m
meas dc threshold find v(in) when v(cmp)=$half cross=1
print threshold
set level = "$&threshold"

* delay from the input crossing the threshold to CMP crossing half the supply, both edges
tran 1n 12u 0 5n
meas tran rise_delay trig v(in) val=$level rise=1 targ v(cmp) val=$half rise=1
meas tran fall_delay trig v(in) val=$level fall=1 targ v(cmp) val=$half fall=1
let delay_rise_ns = rise_delay*1e9
let delay_fall_ns = fall_delay*1e9
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_rise_ns
  let delay_ns = delay_fall_ns
end
print delay_rise_ns delay_fall_ns delay_ns
.endc

.end
