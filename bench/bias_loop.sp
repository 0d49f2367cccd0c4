Eupnea-Watch bias loop gain, opened at the gates of the sinks under the PMOS diode

* supply through its source resistance
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 1

* ew_bias with its loop opened at SINK_GATE, built from its own parts
.include spice/ew_bias.spice
Xloop VDD 0 VBN VBP SINK_GATE ew_bias_loop
Xstart VDD 0 VBN VBP ew_bias_start
Xcascode VDD 0 VBN VBP VCN VCP ew_bias_cascode

* bias-line loads of the whole monitor
Xloads VDD 0 VBN VBP VCN VCP bias_loads
.include bench/bias_loads.spice

* loop break
* The inductor carries the DC bias from VBN to the sink gates, and the capacitor brings in the test
* signal. The loop gain is the signal returned to VBN over the one on the sink gates.
Lbreak VBN SINK_GATE 1G
Cinject TEST SINK_GATE 1
Vtest TEST 0 dc 0 ac 1

* Two replica sink gates on VBN stand in for the ones that the break takes off it. Their drains sit
* on VDD, which leaves out only their overlap capacitance to VBP.
XMREPLICA1 VDD VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA2 VDD VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keep the operating point off the zero-current state
.nodeset v(VBN)=0.6 v(VBP)={vdd - 1.05}

.control
set num_threads=1

op
let vbn_op = v(VBN)
print vbn_op

ac dec 20 1 1G
let loop_gain_db = db(v(VBN) / v(SINK_GATE))
meas ac peak_gain_db max loop_gain_db
meas ac dc_gain_db find loop_gain_db at=1

* A loop left at zero current would show no gain, so it prints no figure.
if op1.vbn_op > 0.3
  print peak_gain_db dc_gain_db
else
  echo "bias_loop: zero-current operating point"
end
.endc

.end
