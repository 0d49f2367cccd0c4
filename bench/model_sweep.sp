Eupnea-Watch model: CMP over the 32 codes with both inputs on the reference

* run by eupnea.model, which writes model_card.spice
.include model_card.spice

Vsupply VDD 0 {vdd}
Vref VREF 0 0.9
Vcal CAL 0 {vdd}
Vdone CAL_DONE 0 0
Vwait WAIT 0 0
Vd0 D0 0 0
Vd1 D1 0 0
Vd2 D2 0 0
Vd3 D3 0 0
Vd4 D4 0 0
* power-amplifier channel off, its supply at the corner's
Vpa VPA 0 {vpa}
Vpa_en PA_EN 0 0
Nanalog VDD 0 VREF RESET_N POR_N CMP D0 D1 D2 D3 D4 CAL CAL_DONE WAIT
+ VPA PA_EN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CMP2 PA_RESET_N ew_monitor_card

.control
set num_threads=1
op
set supply = "$&v(VDD)"
set code = 0
repeat 32
  let bit4 = floor($code/16)
  let rest = $code - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let level = bit4*$supply
  alter @vd4[dc] = $&level
  let level = bit3*$supply
  alter @vd3[dc] = $&level
  let level = bit2*$supply
  alter @vd2[dc] = $&level
  let level = bit1*$supply
  alter @vd1[dc] = $&level
  let level = bit0*$supply
  alter @vd0[dc] = $&level
  op
  let ratio = v(CMP)/v(VDD)
  echo "sweep $code $&ratio"
  let next = $code + 1
  set code = "$&next"
end
.endc

.end
