Eupnea-Watch power-amplifier divider tap ratios and VPA current at the DC operating point

* supplies through their source resistance
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 1
Vpa PA_SUPPLY 0 {vpa}
Rpa PA_SUPPLY VPA 1

* PA_EN, TAP_FALL2 and the one-hot code from kit buffers on VDD
Ven EN_IN 0 {vdd}
Vfall FALL_IN 0 {vdd}
Vsel0 SEL0_IN 0 {vdd}
Vsel1 SEL1_IN 0 0
Vsel2 SEL2_IN 0 0
Vsel3 SEL3_IN 0 0
Vsel4 SEL4_IN 0 0
Vsel5 SEL5_IN 0 0
Vsel6 SEL6_IN 0 0
Vsel7 SEL7_IN 0 0
Xen EN_IN 0 0 VDD VDD PA_EN sky130_fd_sc_hd__buf_1
Xfall FALL_IN 0 0 VDD VDD TAP_FALL2 sky130_fd_sc_hd__buf_1
Xsel0 SEL0_IN 0 0 VDD VDD SEL0 sky130_fd_sc_hd__buf_1
Xsel1 SEL1_IN 0 0 VDD VDD SEL1 sky130_fd_sc_hd__buf_1
Xsel2 SEL2_IN 0 0 VDD VDD SEL2 sky130_fd_sc_hd__buf_1
Xsel3 SEL3_IN 0 0 VDD VDD SEL3 sky130_fd_sc_hd__buf_1
Xsel4 SEL4_IN 0 0 VDD VDD SEL4 sky130_fd_sc_hd__buf_1
Xsel5 SEL5_IN 0 0 VDD VDD SEL5 sky130_fd_sc_hd__buf_1
Xsel6 SEL6_IN 0 0 VDD VDD SEL6 sky130_fd_sc_hd__buf_1
Xsel7 SEL7_IN 0 0 VDD VDD SEL7 sky130_fd_sc_hd__buf_1

* block under test, its VDD current sensed on its own
Viq VDD VDD_DUT 0
Xdut VPA VDD_DUT 0 PA_EN TAP_FALL2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VTAP2 ew_divider_pa

* next stage: comparator input switch and one input-pair gate
XMswitch VTAP2 VDD GATE 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinput PAIR_DRAIN GATE PAIR_TAIL 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdrain PAIR_DRAIN 0 1.2
Vtail PAIR_TAIL 0 0.3

.control
set num_threads=1
set numdgt=7

* Each ratio is taken with VPA at that tap's own trip, where the tap sits at 0.9 V and the NMOS
* switches carry the level that the comparator sees.
op
set high = "$&v(SUPPLY)"

foreach falling 1 0
  if $falling eq 1
    set side = fall
    set taps = ( 344 327 311 297 284 272 261 251 )
  else
    set side = rise
    set taps = ( 336 320 305 291 279 267 257 247 )
    alter @Vfall[dc] = 0
  end
  set code = 0
  foreach tap $taps
    let level = 0.9 * 432 / $tap
    alter @Vpa[dc] = $&level
    let level = ($code eq 0) * $high
    alter @Vsel0[dc] = $&level
    let level = ($code eq 1) * $high
    alter @Vsel1[dc] = $&level
    let level = ($code eq 2) * $high
    alter @Vsel2[dc] = $&level
    let level = ($code eq 3) * $high
    alter @Vsel3[dc] = $&level
    let level = ($code eq 4) * $high
    alter @Vsel4[dc] = $&level
    let level = ($code eq 5) * $high
    alter @Vsel5[dc] = $&level
    let level = ($code eq 6) * $high
    alter @Vsel6[dc] = $&level
    let level = ($code eq 7) * $high
    alter @Vsel7[dc] = $&level
    op
    let ratio = v(VTAP2) / v(VPA)
    echo "ratio_$side$code = $&ratio"
    let next = $code + 1
    set code = "$&next"
  end
end

* string current from VPA at 1.98 V and the block's VDD current, on and off
alter @Vpa[dc] = 1.98
op
let i_vpa_ua = -i(Vpa) * 1e6
let i_vdd_na = i(Viq) * 1e9
print i_vpa_ua i_vdd_na

alter @Ven[dc] = 0
op
let i_vpa_off_na = -i(Vpa) * 1e9
let vtap_off = v(VTAP2)
let i_vdd_off_na = i(Viq) * 1e9
print i_vpa_off_na vtap_off i_vdd_off_na
.endc

.end
