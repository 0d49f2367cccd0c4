Eupnea-Watch falling trip with calibration and operation at different temperatures

* supply, with the divider metered apart
Vsupply VDD 0 {vdd}
Vdivider_meter VDD VDD_DIVIDER 0

* bias
Xbias VDD 0 VBN VBP VCN VCP ew_bias

* reference, and the tap through the divider's source resistance
Vref_source REF_SOURCE 0 0.9
Rref REF_SOURCE VREF 10k
Cref VREF 0 1p
Vtap_source TAP_SOURCE 0 0.9
Rtap TAP_SOURCE VTAP 300k

* calibration and trim code through kit buffers
Vcal CAL_SOURCE 0 0
Vd0 D0_SOURCE 0 0
Vd1 D1_SOURCE 0 0
Vd2 D2_SOURCE 0 0
Vd3 D3_SOURCE 0 0
Vd4 D4_SOURCE 0 0
Xbuf_cal CAL_SOURCE 0 0 VDD VDD CAL sky130_fd_sc_hd__buf_1
Xbuf_d0 D0_SOURCE 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_1
Xbuf_d1 D1_SOURCE 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_1
Xbuf_d2 D2_SOURCE 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_1
Xbuf_d3 D3_SOURCE 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_1
Xbuf_d4 D4_SOURCE 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_1

* comparator
Xcore VDD 0 VTAP VREF CAL VBN VBP VCN VCP D0 D1 D2 D3 D4 OUT ew_core
Xstage2 VDD 0 OUT VBP CMP ew_stage2

* CMP load: a kit buffer, a gate of the reset logic and wire
Xload_buf CMP 0 0 VDD VDD CMP_BUF sky130_fd_sc_hd__buf_1
Xload_gate CMP CMP_BUF 0 0 VDD VDD LOAD_Y sky130_fd_sc_hd__nand2_1
Cload_wire CMP 0 3f
Cout_wire OUT 0 1f

* divider on its own, falling tap selected, for the ratio at each temperature
Xdivider VDD_DIVIDER 0 VDD DIVIDER_TAP ew_divider

.control
set num_threads=1
set numdgt=7
save v(cmp) v(vdd) v(divider_tap) v(vbn) vdivider_meter#branch
op
let half = v(vdd)/2
set half = "$&half"
set supply = "$&v(vdd)"

* Each op after "option temp" runs the kit's temperature update again. The divider resistance
* and VBN are printed at both temperatures to show it.
setplot const
let temps = vector(2)
let temps[1] = 70
let codes = vector(2)
let ratios = vector(2)
let div_kohm = vector(2)
let vbn_mv = vector(2)
set sweep_ok = 1

* static code and divider ratio at each temperature, CAL high
alter @vcal[dc] = $supply
alter @vtap_source[dc] = 1.03
foreach index 0 1
  let celsius = temps[$index]
  set celsius = "$&celsius"
  option temp=$celsius
  set code_static = -1
  set seen_low = 0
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
    set this = $code
    op
    if v(cmp) gt $half
      set code_static = $this
      if $seen_low eq 1
        set sweep_ok = 0
      end
    else
      set seen_low = 1
    end
    let next = $this + 1
    set code = "$&next"
  end
  let ratio = v(divider_tap)/v(vdd)
  let kohm = v(vdd)/vdivider_meter#branch/1000
  let vbn = 1000*v(vbn)
  set ratio = "$&ratio"
  set kohm = "$&kohm"
  set vbn = "$&vbn"
  setplot const
  let codes[$index] = $code_static
  let ratios[$index] = $ratio
  let div_kohm[$index] = $kohm
  let vbn_mv[$index] = $vbn
end

* static falling trip for each pair of calibration and running temperatures, CAL low
* The input offset at the held code comes from a bisection of VTAP, and the trip is
* (0.9 V + offset) / ratio_fall at the running temperature.
alter @vcal[dc] = 0
setplot const
let trips = vector(4)
let offsets = vector(4)
foreach cal_index 0 1
  let code = codes[$cal_index]
  let bit4 = floor(code/16)
  let rest = code - 16*bit4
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
  foreach run_index 0 1
    let celsius = const.temps[$run_index]
    set celsius = "$&celsius"
    option temp=$celsius
    set low = -0.04
    set high = 0.04
    repeat 17
      let middle = (($low) + ($high))/2
      set trial = "$&middle"
      let tap = 0.9 + middle
      alter @vtap_source[dc] = $&tap
      op
      if v(cmp) gt $half
        set high = $trial
      else
        set low = $trial
      end
    end
    setplot const
    let offsets[2*$cal_index + $run_index] = 500*(($low) + ($high))
    let trips[2*$cal_index + $run_index] = (0.9 + (($low) + ($high))/2)/ratios[$run_index]
  end
end

setplot const
let code_0c = codes[0]
let code_70c = codes[1]
let ratio_fall_0c = ratios[0]
let ratio_fall_70c = ratios[1]
let divider_kohm_0c = div_kohm[0]
let divider_kohm_70c = div_kohm[1]
let divider_tc_ppm = 1e6*(div_kohm[1]/div_kohm[0] - 1)/70
let vbn_0c_mv = vbn_mv[0]
let vbn_70c_mv = vbn_mv[1]
let offset_cal0_run0_mv = offsets[0]
let offset_cal0_run70_mv = offsets[1]
let offset_cal70_run0_mv = offsets[2]
let offset_cal70_run70_mv = offsets[3]
let trip_cal0_run0 = trips[0]
let trip_cal0_run70 = trips[1]
let trip_cal70_run0 = trips[2]
let trip_cal70_run70 = trips[3]
let drift_0to70_mv = 1000*(trip_cal0_run70 - trip_cal0_run0)
let drift_70to0_mv = 1000*(trip_cal70_run0 - trip_cal70_run70)
let cal_shift_0to70_mv = 1000*(trip_cal0_run70 - trip_cal70_run70)
let cal_shift_70to0_mv = 1000*(trip_cal70_run0 - trip_cal0_run0)
echo "sweep_ok = $sweep_ok"
echo "code_0c = $&code_0c"
echo "code_70c = $&code_70c"
echo "ratio_fall_0c = $&ratio_fall_0c"
echo "ratio_fall_70c = $&ratio_fall_70c"
echo "divider_kohm_0c = $&divider_kohm_0c"
echo "divider_kohm_70c = $&divider_kohm_70c"
echo "divider_tc_ppm = $&divider_tc_ppm"
echo "vbn_0c_mv = $&vbn_0c_mv"
echo "vbn_70c_mv = $&vbn_70c_mv"
echo "offset_cal0_run0_mv = $&offset_cal0_run0_mv"
echo "offset_cal0_run70_mv = $&offset_cal0_run70_mv"
echo "offset_cal70_run0_mv = $&offset_cal70_run0_mv"
echo "offset_cal70_run70_mv = $&offset_cal70_run70_mv"
echo "trip_cal0_run0 = $&trip_cal0_run0"
echo "trip_cal0_run70 = $&trip_cal0_run70"
echo "trip_cal70_run0 = $&trip_cal70_run0"
echo "trip_cal70_run70 = $&trip_cal70_run70"
echo "drift_0to70_mv = $&drift_0to70_mv"
echo "drift_70to0_mv = $&drift_70to0_mv"
echo "cal_shift_0to70_mv = $&cal_shift_0to70_mv"
echo "cal_shift_70to0_mv = $&cal_shift_70to0_mv"
.endc
.end
