Eupnea-Watch model: input offset at codes 0, 8, 24 and 31 with CAL low, by bisection of VREF

* run by eupnea.model, which writes model_card.spice and sets tap to the model's rising tap,
* vdd x ratio_rise, since RESET_N stays low with CAL_DONE low
.include model_card.spice
.param tap=0.9

Vsupply VDD 0 {vdd}
* VREF is the tap less the trial input. The trial gets a source of its own because alter keeps
* six digits, 10 uV on the tap.
Vtap TAP 0 {tap}
Vtrial TAP VREF 0
Vcal CAL 0 0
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
let half = v(VDD)/2
set half = "$&half"

foreach code 0 8 24 31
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

  * ends of the search
  * CMP must be low with the tap 40 mV below VREF and high with it 40 mV above. Otherwise the
  * offset is printed as nan, which leaves the figure missing.
  set bracket = 1
  alter @vtrial[dc] = -0.04
  op
  if v(CMP) gt $half
    set bracket = 0
  end
  alter @vtrial[dc] = 0.04
  op
  if v(CMP) lt $half
    set bracket = 0
  end

  set low = -0.04
  set high = 0.04
  repeat 17
    let middle = (($low) + ($high))/2
    set trial = "$&middle"
    alter @vtrial[dc] = $&middle
    op
    if v(CMP) gt $half
      set high = $trial
    else
      set low = $trial
    end
  end
  if $bracket eq 1
    let offset = 500*(($low) + ($high))
    set offset$code = "$&offset"
  else
    set offset$code = nan
  end
end

echo "offset0_mv = $offset0"
echo "offset8_mv = $offset8"
echo "offset24_mv = $offset24"
echo "offset31_mv = $offset31"
.endc

.end
