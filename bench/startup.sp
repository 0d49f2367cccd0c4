Eupnea-Watch bias start-up on a supply ramp from 0 V

.param ramp_us=10
.csparam tstop={(ramp_us + 50) * 1u}
.csparam tmax={ramp_us * 2n}

* supply ramp through its source resistance
Vsupply SUPPLY 0 pwl(0 0 {ramp_us * 1u} {vdd})
Rsupply SUPPLY VDD 1

* block under test, its supply current sensed on its own
Viq VDD VDD_BIAS 0
Xdut VDD_BIAS 0 VBN VBP VCN VCP ew_bias

* bias-line loads of the whole monitor
Xloads VDD 0 VBN VBP VCN VCP bias_loads
.include bench/bias_loads.spice

* mirrored unit current: a cascoded unit sink, as the comparator uses it
Vsense VDD COPY_TOP 0
Rcopy COPY_TOP COPY_DRAIN 1meg
XMCOPY_C COPY_DRAIN VCN COPY_SINK 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCOPY COPY_SINK VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

tran 10n $&tstop 0 $&tmax
let i_copy = i(Vsense)
let n = length(i_copy)
let i_unit = i_copy[n - 1]
let iq_bias = i(Viq)[n - 1]

* last entry into the 10% band around the settled current
let band = abs(i_copy / i_unit - 1)
meas tran vdd_ok find v(VDD) when band=0.1 cross=last

print i_unit iq_bias

* A loop that never started would settle at a leakage current, so it prints no vdd_ok.
if i_unit > 20n
  print vdd_ok
else
  echo "startup: the loop did not start"
end
.endc

.end
