Eupnea-Watch poly resistor noise against 4kTR

* one divider unit into a capacitor, so the output sees the unit's own noise alone
Vsource SOURCE 0 dc 0.9 ac 1
Xunit SOURCE OUT 0 sky130_fd_pr__res_high_po w=0.5 l=18.3
Cload OUT 0 1p

* a second unit with 0.9 V across it gives the resistance
Vtwin TWIN 0 0.9
Xtwin TWIN 0 0 sky130_fd_pr__res_high_po w=0.5 l=18.3

* KLU gives wrong noise results, so the sparse solver is used
.options sparse

.control
set num_threads=1
op
let resistance = 0.9/(-i(vtwin))
let kelvin = @r.xunit.rbody[temp] + 273.15
let thermal = sqrt(4*1.380649e-23*kelvin*resistance)
let r_kohm = resistance/1000
let temp_c = kelvin - 273.15
set thermal = "$&thermal"
set r_kohm = "$&r_kohm"
set temp_c = "$&temp_c"

* 1 kHz is point 10 of this sweep, far below the 12 MHz pole of the load
noise v(out) vsource dec 10 100 10k
setplot previous
let frequency_hz = frequency[10]
let density = onoise_spectrum[10]
let ratio = density/$thermal
let density_nv = density*1e9
let thermal_nv = $thermal*1e9
echo "r_kohm = $r_kohm"
echo "temp_c = $temp_c"
echo "frequency_hz = $&frequency_hz"
echo "density_nv = $&density_nv"
echo "thermal_nv = $&thermal_nv"
echo "noise_ratio = $&ratio"
.endc
.end
