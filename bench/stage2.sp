Eupnea-Watch second stage testbench: input threshold

Vsupply VDD 0 {vdd}

* VBP from a diode fed with one 100 nA unit, as ew_bias makes it
Ibias_p VBP 0 100n
Xdiode_p VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input through a 10 Mohm source, as from the preamplifier's cascoded output
Vin IN_SOURCE 0 0.6
Rin IN_SOURCE IN 10meg

Xstage2 VDD 0 IN VBP CMP ew_stage2

* CMP load as in the monitor: a kit buffer and the wire to ew_hold
Xload_buf CMP 0 0 VDD VDD CMP_BUF sky130_fd_sc_hd__buf_1
Cload_wire CMP 0 3f
Cbuf_out CMP_BUF 0 2f

.control
set num_threads=1
op
let half = v(vdd)/2
set half = "$&half"
dc Vin 0 $&v(vdd) 1m
meas dc threshold find v(in) when v(cmp)=$half cross=1
print threshold
.endc

.end
