Eupnea-Watch drawn core testbench: half the trim range at the input

Vsupply VDD 0 {vdd}

* bias
Xbias VDD 0 VBN VBP VCN VCP ew_bias

* reference, and the tap through the divider's source resistance
Vref_source REF_SOURCE 0 0.9
Rref REF_SOURCE VREF 10k
Cref VREF 0 1p
Vtap_source TAP_SOURCE 0 0.9
Rtap TAP_SOURCE VTAP 300k

* calibration off, trim code set by the search below, through kit buffers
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

Xcore VDD 0 VTAP VREF CAL VBN VBP VCN VCP D0 D1 D2 D3 D4 OUT ew_core

* next stage, and the wires to it and from it
Cout_wire OUT 0 1f
Xstage2 VDD 0 OUT VBP CMP ew_stage2
Xload_buf CMP 0 0 VDD VDD CMP_BUF sky130_fd_sc_hd__buf_1
Cload_wire CMP 0 3f

.control
set num_threads=1
save v(cmp) v(vdd)
op
let half = v(vdd)/2
set half = "$&half"
set supply = "$&v(vdd)"

* input offset at both ends of the code, by bisection of VTAP
foreach code 0 31
  let level = $supply*$code/31
  alter @vd0[dc] = $&level
  alter @vd1[dc] = $&level
  alter @vd2[dc] = $&level
  alter @vd3[dc] = $&level
  alter @vd4[dc] = $&level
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
  let offset = 500*(($low) + ($high))
  set offset$code = "$&offset"
end

echo "offset0_mv = $offset0"
echo "offset31_mv = $offset31"

* An offset at the edge of the search window would give the window's range, so none is printed.
let edge = 39.9
if abs($offset0) lt edge
  if abs($offset31) lt edge
    let range = (($offset31) - ($offset0))/2
    echo "range_mv = $&range"
  end
end
.endc
.end
