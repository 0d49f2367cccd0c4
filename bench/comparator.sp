Eupnea-Watch comparator testbench

* supply, with the core and the second stage metered apart
Vsupply VDD 0 {vdd}
Vcore_meter VDD VDD_CORE 0
Vstage_meter VDD VDD_STAGE 0

* bias
Xbias VDD 0 VBN VBP VCN VCP ew_bias

* reference, and the tap through the divider's source resistance
Vref_source REF_SOURCE 0 0.9
Rref REF_SOURCE VREF 10k
Cref VREF 0 1p
Vtap_source TAP_SOURCE 0 0.9
Rtap TAP_SOURCE VTAP 300k

* calibration and trim code through kit buffers
* Each trim line is a DC source for the static checks in series with a PWL source for the
* decision-time run, which steps the code 0, 17, 31, 15.
Vcal CAL_SOURCE 0 0
Vd0 D0_STATIC 0 0
Vd1 D1_STATIC 0 0
Vd2 D2_STATIC 0 0
Vd3 D3_STATIC 0 0
Vd4 D4_STATIC 0 0
Vd0_step D0_SOURCE D0_STATIC PWL(0 0 1u 0 1.005u {vdd} 6u {vdd})
Vd1_step D1_SOURCE D1_STATIC PWL(0 0 6u 0 6.005u {vdd})
Vd2_step D2_SOURCE D2_STATIC PWL(0 0 6u 0 6.005u {vdd})
Vd3_step D3_SOURCE D3_STATIC PWL(0 0 6u 0 6.005u {vdd})
Vd4_step D4_SOURCE D4_STATIC PWL(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0)
Xbuf_cal CAL_SOURCE 0 0 VDD VDD CAL sky130_fd_sc_hd__buf_1
Xbuf_d0 D0_SOURCE 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_1
Xbuf_d1 D1_SOURCE 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_1
Xbuf_d2 D2_SOURCE 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_1
Xbuf_d3 D3_SOURCE 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_1
Xbuf_d4 D4_SOURCE 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_1

* comparator
Xcore VDD_CORE 0 VTAP VREF CAL VBN VBP VCN VCP D0 D1 D2 D3 D4 OUT ew_core
Xstage2 VDD_STAGE 0 OUT VBP CMP ew_stage2

* CMP load: a kit buffer, a gate of the reset logic and wire
Xload_buf CMP 0 0 VDD VDD CMP_BUF sky130_fd_sc_hd__buf_1
Xload_gate CMP CMP_BUF 0 0 VDD VDD LOAD_Y sky130_fd_sc_hd__nand2_1
Cload_wire CMP 0 3f

* wire from the core to the second stage
Cout_wire OUT 0 1f

.control
set num_threads=1
save v(cmp) v(d4) v(vdd) vcore_meter#branch vstage_meter#branch
op
let half = v(vdd)/2
set half = "$&half"
set supply = "$&v(vdd)"

* input offset at ten codes, CAL low, by bisection of VTAP
* Codes 15 and 16 straddle the MSB change, the worst step of the DAC. The pairs 4 and 5, 27 and 28
* place the model testbench's searches near both ends of the range.
foreach code 16 15 0 8 24 31 4 5 27 28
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
  set low = -0.04
  set high = 0.04
  set steps = 17

  * Codes 4 and 5 are searched between the offsets of codes 0 and 8, and 27 and 28 between those
  * of 24 and 31, in 12 steps of the bracket (about 2 uV) to save ops.
  if $code gt 0
    if $code lt 8
      let edge = ($offset0)/1000
      set low = "$&edge"
      let edge = ($offset8)/1000
      set high = "$&edge"
      set steps = 12
    end
  end
  if $code gt 24
    if $code lt 31
      let edge = ($offset24)/1000
      set low = "$&edge"
      let edge = ($offset31)/1000
      set high = "$&edge"
      set steps = 12
    end
  end

  set count = 0
  while $count lt $steps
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
    let next = $count + 1
    set count = "$&next"
  end
  let offset = 500*(($low) + ($high))
  set offset$code = "$&offset"
end

* static code with both gates on VREF
alter @vcal[dc] = $supply
alter @vtap_source[dc] = 1.03
set code_static = -1
set static_ok = 1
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
      set static_ok = 0
    end
  else
    set seen_low = 1
  end
  let next = $this + 1
  set code = "$&next"
end

* decision time with a one-code residual
* VTAP sits at the code-16 balance, so code 17 leaves one code step below it and code 15 one
* above. Each step starts from a code far on the other side, with OUT at its rail.
alter @vcal[dc] = 0
alter @vd0[dc] = 0
alter @vd1[dc] = 0
alter @vd2[dc] = 0
alter @vd3[dc] = 0
alter @vd4[dc] = 0
let tap = 0.9 + ($offset16)/1000
alter @vtap_source[dc] = $&tap
tran 2n 16u 0 10n
meas tran fall_time trig v(d4) val=$half rise=1 targ v(cmp) val=$half fall=1
meas tran rise_time trig v(d4) val=$half fall=1 targ v(cmp) val=$half rise=1
meas tran core_low avg vcore_meter#branch from=5u to=6u
meas tran core_high avg vcore_meter#branch from=15u to=16u
meas tran stage_low avg vstage_meter#branch from=5u to=6u
meas tran stage_high avg vstage_meter#branch from=15u to=16u

let lsb = (($offset24) - ($offset8))/16
let range = (($offset31) - ($offset0))/2
let msb_step = ($offset16) - ($offset15)
set mono = 0
if ($offset8) gt ($offset0)
  if ($offset15) gt ($offset8)
    if ($offset16) gt ($offset15)
      if ($offset24) gt ($offset16)
        if ($offset31) gt ($offset24)
          set mono = 1
        end
      end
    end
  end
end
let t_fall = fall_time*1e6
let t_rise = rise_time*1e6
let t_decide = t_fall
if t_rise gt t_fall
  let t_decide = t_rise
end
let iq_core = 1e6*core_low
if core_high gt core_low
  let iq_core = 1e6*core_high
end
let iq_stage2 = 1e6*stage_low
if stage_high gt stage_low
  let iq_stage2 = 1e6*stage_high
end
set in_range = 0
if ($offset0) lt 0
  if ($offset31) gt 0
    set in_range = 1
  end
end
echo "offset_mv = $offset16"
echo "offset0_mv = $offset0"
echo "offset8_mv = $offset8"
echo "offset24_mv = $offset24"
echo "offset31_mv = $offset31"
echo "offset4_mv = $offset4"
echo "offset5_mv = $offset5"
echo "offset27_mv = $offset27"
echo "offset28_mv = $offset28"
echo "lsb_mv = $&lsb"
echo "range_mv = $&range"
echo "msb_step_mv = $&msb_step"
echo "monotonic = $mono"
echo "code_static = $code_static"
echo "static_sign_ok = $static_ok"
echo "trim_in_range = $in_range"
echo "t_fall_us = $&t_fall"
echo "t_rise_us = $&t_rise"
echo "t_decide_us = $&t_decide"
echo "iq_core = $&iq_core"
echo "iq_stage2 = $&iq_stage2"
.endc
.end
