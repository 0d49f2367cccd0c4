Eupnea-Watch drawn core testbench: half the trim range at the input

Vsupply VDD 0 {vdd}

* bias lines made here
* One 100 nA unit into each of the diodes and replica cascodes that ew_bias uses. The range at the
* input is a DAC current over the input pair's transconductance, both set by VBN, so the unit's
* exact value hardly moves it.
Ibias_n VDD VBN 100n
Xdiode_n VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibias_p VBP 0 100n
Xdiode_p VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icascode_n VDD VCN 100n
Xcascode_n VCN VCN FOOT 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfoot FOOT 0 0 sky130_fd_pr__res_high_po w=0.35 l=2448
Icascode_p VCP 0 100n
Xcascode_p VCP VCP HEAD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhead VDD HEAD 0 sky130_fd_pr__res_high_po w=0.35 l=2448

* reference, and the tap through the divider's source resistance
Vref_source REF_SOURCE 0 0.9
Rref REF_SOURCE VREF 10k
Cref VREF 0 1p
Vtap_source TAP_SOURCE 0 0.9
Rtap TAP_SOURCE VTAP 300k

* calibration off, trim code set by the search below
Vcal CAL 0 0
Vd0 D0 0 0
Vd1 D1 0 0
Vd2 D2 0 0
Vd3 D3 0 0
Vd4 D4 0 0

Xcore VDD 0 VTAP VREF CAL VBN VBP VCN VCP D0 D1 D2 D3 D4 OUT ew_core

* second stage as in ew_stage2, and the wire to it
Cout_wire OUT 0 1f
Xgain STAGE OUT 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload1 STAGE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload2 STAGE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbuffer_p CMP STAGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbuffer_n CMP STAGE 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
