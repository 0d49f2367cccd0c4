Eupnea-Watch comparator input-referred noise at its balance point

* supply
Vsupply VDD 0 {vdd}

* bias
Xbias VDD 0 VBN VBP VCN VCP ew_bias

* reference
Vref_source REF_SOURCE 0 0.9
Rref REF_SOURCE VREF 10k
Cref VREF 0 1p

* divider on its own supply, falling tap selected
* Vinput joins the tap to the comparator and is the input of the noise analysis, so the
* divider's resistors and switches stay in the source path with their own noise.
Vdivider DIVIDER_BASE 0 1.55
Vdivider_trim DIVIDER_SUPPLY DIVIDER_BASE 0
Xdivider DIVIDER_SUPPLY 0 VDD DIVIDER_TAP ew_divider
Vinput VTAP DIVIDER_TAP dc 0 ac 1

* calibration low, code 16, through kit buffers
Vcal CAL_SOURCE 0 0
Vd0 D0_SOURCE 0 0
Vd1 D1_SOURCE 0 0
Vd2 D2_SOURCE 0 0
Vd3 D3_SOURCE 0 0
Vd4 D4_SOURCE 0 {vdd}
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

* KLU gives wrong noise results, so the sparse solver is used
.options sparse

.control
set num_threads=1
set numdgt=7
op
let half = v(vdd)/2
set half = "$&half"
set supply = "$&v(vdd)"

* divider supply at which CMP changes, codes 15 and 16
* The search moves a small source in series with the 1.55 V one, because a level is passed to
* alter as printed text and a small number keeps its resolution there. Code 16 goes last, so
* its search leaves the balance point for the noise analysis with OUT at the second stage's
* threshold.
setplot const
let deltas = vector(2)
foreach code 15 16
  if $code eq 15
    set index = 0
    alter @vd4[dc] = 0
    alter @vd3[dc] = $supply
    alter @vd2[dc] = $supply
    alter @vd1[dc] = $supply
    alter @vd0[dc] = $supply
  else
    set index = 1
    alter @vd4[dc] = $supply
    alter @vd3[dc] = 0
    alter @vd2[dc] = 0
    alter @vd1[dc] = 0
    alter @vd0[dc] = 0
  end
  set low = -0.05
  set high = 0.05
  repeat 26
    let middle = (($low) + ($high))/2
    set trial = "$&middle"
    alter @vdivider_trim[dc] = $trial
    op
    if v(cmp) gt $half
      set high = $trial
    else
      set low = $trial
    end
  end
  setplot const
  let deltas[$index] = (($low) + ($high))/2
end
setplot const
let delta16 = deltas[1]
let trip_code15 = 1.55 + deltas[0]
let trip_code16 = 1.55 + deltas[1]
let step_mv = 1000*(deltas[1] - deltas[0])
echo "trip_code15 = $&trip_code15"
echo "trip_code16 = $&trip_code16"
echo "step_mv = $&step_mv"
alter @vdivider_trim[dc] = $&delta16
op
let ratio_fall = v(divider_tap)/v(divider_supply)
let divider_kohm = -v(divider_supply)/i(vdivider)/1000
let kelvin = @r.xdivider.xr1.rbody[temp] + 273.15
let thevenin_density = sqrt(4*1.380649e-23*kelvin*1000*divider_kohm*54*39/(93*93))
set divider_kohm = "$&divider_kohm"
set thevenin_density = "$&thevenin_density"
let offset_mv = 1000*(v(vtap) - v(vref))
let out_v = v(out)
let cmp_v = v(cmp)
let step_input_mv = const.step_mv*ratio_fall
set ratio_fall = "$&ratio_fall"
set step_input_mv = "$&step_input_mv"
echo "ratio_fall = $ratio_fall"
echo "divider_kohm = $divider_kohm"
echo "offset_mv = $&offset_mv"
echo "out_v = $&out_v"
echo "cmp_v = $&cmp_v"
echo "step_input_mv = $step_input_mv"

* small-signal gain from the tap to OUT
ac dec 10 1 100meg
let gain = abs(v(out))
let gain_dc = gain[0]
let gain_db = 20*log10(gain_dc)
set gain_dc = "$&gain_dc"
let corner_level = gain_dc/sqrt(2)
* meas prints pole_hz and unity_hz itself
meas ac pole_hz when vm(out)=corner_level fall=1
meas ac unity_hz when vm(out)=1 fall=1
echo "gain_db = $&gain_db"

* input-referred density from 1 Hz to 100 MHz
* Points 0, 40, 80, 100 and 120 of this sweep fall on 1 Hz, 100 Hz, 10 kHz, 100 kHz and 1 MHz.
noise v(out) vinput dec 20 1 100meg
let out_rms_mv = 1000*onoise_total
let out_input_uv = 1e6*onoise_total/$gain_dc
echo "out_rms_mv = $&out_rms_mv"
echo "out_input_uv = $&out_input_uv"
setplot previous
let density = 1e9*inoise_spectrum
let density_1hz_nv = density[0]
let density_100hz_nv = density[40]
let density_10khz_nv = density[80]
let density_100khz_nv = density[100]
let density_1mhz_nv = density[120]
echo "density_1hz_nv = $&density_1hz_nv"
echo "density_100hz_nv = $&density_100hz_nv"
echo "density_10khz_nv = $&density_10khz_nv"
echo "density_100khz_nv = $&density_100khz_nv"
echo "density_1mhz_nv = $&density_1mhz_nv"

* input-referred rms from 0.5 Hz to the decision bandwidth
* A decision that integrates the input for about 1 us has a noise bandwidth of 1/(2 x 1 us).
* The sweep starts at 0.5 Hz so that its last point falls on 500 kHz. It has 50 points a
* decade, because ngspice's integral of the input-referred noise is a few percent off with 10
* where the gain rolls off.
noise v(out) vinput dec 50 0.5 500k 1
let in_sq = inoise_total^2
let divider_sq = 0
let unit = 1
repeat 93
  set unit = "$&unit"
  let divider_sq = divider_sq + inoise_total_r.xdivider.xr{$unit}.rbody^2 + inoise_total_r.xdivider.xr{$unit}.rhead^2
  let unit = $unit + 1
end
let switch_sq = inoise_total.m.xdivider.xmnf.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xdivider.xmpf.msky130_fd_pr__pfet_01v8^2
let switch_sq = switch_sq + inoise_total.m.xdivider.xmnr.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xdivider.xmpr.msky130_fd_pr__pfet_01v8^2
let switch_sq = switch_sq + inoise_total.m.xdivider.xmni.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xdivider.xmpi.msky130_fd_pr__pfet_01v8^2
let reference_sq = inoise_total_rref^2
let comparator_sq = in_sq - divider_sq - switch_sq - reference_sq
let in_rms_uv = 1e6*sqrt(in_sq)
let divider_rms_uv = 1e6*sqrt(divider_sq)
let switch_rms_uv = 1e6*sqrt(switch_sq)
let reference_rms_uv = 1e6*sqrt(reference_sq)
let comparator_rms_uv = 1e6*sqrt(comparator_sq)
let trip_rms_mv = in_rms_uv/1000/$ratio_fall
let cal_rms_lsb = comparator_rms_uv/1000/$step_input_mv
let cal_rms_mv = comparator_rms_uv/1000/$ratio_fall
echo "in_rms_uv = $&in_rms_uv"
echo "divider_rms_uv = $&divider_rms_uv"
echo "switch_rms_uv = $&switch_rms_uv"
echo "reference_rms_uv = $&reference_rms_uv"
echo "comparator_rms_uv = $&comparator_rms_uv"
echo "trip_rms_mv = $&trip_rms_mv"
echo "cal_rms_lsb = $&cal_rms_lsb"
echo "cal_rms_mv = $&cal_rms_mv"

* the divider's share against its Thevenin resistance's 4kTR over the same band
setplot previous
let band_hz = frequency[length(frequency) - 1] - frequency[0]
let divider_expected_uv = 1e6*$thevenin_density*sqrt(band_hz)
echo "band_hz = $&band_hz"
echo "divider_expected_uv = $&divider_expected_uv"
.endc
.end
