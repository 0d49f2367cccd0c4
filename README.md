# Eupnea-Watch

Eupnea-Watch is a brown-out and power-on-reset monitor for the 1.8 V supply of a radio transceiver
on SKY130. It holds an active-low reset, RESET_N, while the supply is below its trip point. The
falling trip is 1.55 V and the rising trip 1.58 V. A resistive fraction of the supply is compared with
a 0.9 V reference by a folded-cascode comparator. At start-up the comparator's own offset is measured
and cancelled by a successive-approximation search over a 5-bit current trim, and reset is released
only once the search is done and the supply is above the rising trip.

```
 VDD ──┬──────────────┬───────────────────────────────────────────────┐
       │              │                                               │
 ┌─────┴─────┐  ┌─────┴──────┐ VTAP ┌──────────────────────┐ OUT ┌────┴─────┐
 │  ew_bias  │  │ ew_divider ├─────►│ ew_core              ├────►│ ew_stage2│
 │ VBN VBP   │  │ 93 units,  │      │ ew_preamp (CAL mux)  │     └────┬─────┘
 │ VCN VCP   │  │ taps 54/53 │ VREF►│ ew_trimdac D4..D0    │          │ CMP
 └───────────┘  └─────▲──────┘      └───▲──────────▲───────┘     ┌────┴─────┐
                      │ TAP_FALL        │ CAL      │ TRIM        │ ew_hold  ├──► RESET_N
                      └─────────────────┼──────────┼─────────────┤ POR, AND │
                                        │          │   CAL_DONE  └──┬───────┘
                                  ┌─────┴──────────┴─────┐  WAIT ◄──┘ POR_N
                          CLK ───►│ ew_cal (SystemVerilog)│◄─ CMP
                                  └───────────────────────┘
```

The analog blocks are hand-written SPICE subcircuits on the kit's devices, one file each in
`spice/`. The main channel's six are drawn, and the power-amplifier channel's four are schematics. The calibration logic is `rtl/ew_cal.sv`. In simulation it runs in Icarus Verilog inside
ngspice through d_cosim, and it reaches the analog blocks through sky130_fd_sc_hd buffers powered
from VDD.

## Power-amplifier channel

A second channel watches the radio's power-amplifier supply, VPA, with a falling trip that PA_SEL
sets in eight steps of 60 mV, from 1.13 V at code 0 to 1.55 V at code 7. It has its own string, a
second drawn comparator core with its own 5-bit trim, and its own reset output. Its blocks are
schematics with estimated wire loads, and are drawn later with the macro.

| Pin | Direction | Function |
|---|---|---|
| VPA | input | The power-amplifier supply, sensed only, 0 to 1.98 V, independent of VDD |
| PA_EN | input, VDD domain | Enables the channel. While it is low the string draws nothing from VPA, the channel's core, stage 2 and local bias are off, and PA_RESET_N is low |
| PA_SEL[2:0] | input, VDD domain | Threshold code, read through a synchroniser |
| PA_RESET_N | output, VDD domain | Low while VPA is below the selected trip, while RESET_N or PA_EN is low, and until the channel has calibrated |

| Block | What it does |
|---|---|
| ew_divider_pa | 432 equal res_high_po units from VPA to an NMOS foot switch on PA_EN, with a falling and a rising tap for each code (`spice/gen_divider_pa.py` types it out). A two-level mux of NMOS switches gated from VDD picks the tap, each gate off at once and on about 30 ns later, and VTAP2 is held at VSS while PA_EN is low |
| ew_pa_bias | One unit copy from the shared VBP, switched by PA_EN, into local diodes that make VBN2, VBP2, VCN2 and VCP2, so PA_EN never switches a load onto the shared lines |
| ew_core | The drawn core, a second instance with its own code E4..E0 and CAL2 |
| ew_stage2_pa | ew_stage2 with its inner node tied to VDD while PA_EN is low |
| ew_pa_gate | PA_RESET_N, asserted at once while CMP2, RESET_N, PA_EN or CAL2_DONE is low, released through a 1.5 us filter, and TAP_FALL2, the rising tap while PA_RESET_N is low |

The logic runs the second search once the first has ended and while RESET_N and PA_EN are high,
sixteen cycles after PA_EN rises (the local bias settles within 9.1 us), and again after every rise
of PA_EN. A RESET_N fall during the search starts it again from the MSB. The decode register takes a
PA_SEL code after two matching synchronised samples, and nothing holds PA_RESET_N during a change.

The channel more than doubles the transistors of the whole monitor, and a whole-monitor run with it
is about 1.8 times slower with every core busy (the Records, CI time). CI therefore runs the
channel's own testbenches on the whole monitor, and the testbenches from before the channel on
`ew_monitor_without_pa` (`bench/monitor_without_pa.spice`), the monitor with the channel's pins but
without its analog blocks. The two-channel mismatch record runs outside CI (`make pa-mismatch`), and
every part that CI does not hold is listed in `signoff/pending`.

## Results

The table below is from the CI run of commit 64bde84 (`.ci/run` on a clean clone with an empty
HOME and the shared lock beside it, 8 cores, with no other simulation running). `signoff run`
ended SIGNOFF PASS on all six configurations. In `signoff/eupnea.toml` all 93 rows and both stretch
rows were met, and the five planted faults were caught at every corner: the divider's crossed gates
by `divider_ratio_fall` (0.5702 at ss_cold), the falling tap one unit high by `model_trip_fall`
(1.5221 V at ss_cold), the model's bit 3 weighted 4 in place of 8 by `model_offset` (4.06 LSB at
ff_hot), the search that keeps a bit when CMP is low by `logic_bench` (20 failed checks), and the
power-amplifier divider's PMOS head switch by `pa_vdd_zero` (11.4 mA from VPA at ff_hot). The rows
are copied from `spec/table.md` of that run, without its Least and Greatest columns. The later
commits change the documents and `signoff/pending`, and one of them (de54f20) the measurement scripts
of the mismatch and second-search testbenches, which print the same figures from that run's waveforms
(mismatch samples 1, 7 and 14 and the second search at the three corners).

`make test` took 2605 s in that run, over the specification's aim of 30 minutes, and the item stands
in `signoff/pending`. The testbenches took 278 minutes of CPU, of which the 30 mismatch samples took
86 and the power-amplifier channel's own whole-monitor testbenches 101 (the Records, CI time). Since
signoff starts the testbenches in the order of the rows that use them, the rows of the longest
testbenches lead the project's own rows.

The main channel's analog blocks are drawn, and every testbench simulated the netlists that Magic
extracted from their layouts. The power-amplifier channel's blocks other than its core are
schematics. The Netlist column says which testbenches run the whole monitor and which run it without
the power-amplifier channel. The model rows compare the Verilog-A model with the monitor, the logic
rows run the RTL in Icarus, and the flow rows time the routed logic and run the reset test on it.
The Status column is signoff's own. It says "on the schematic" for every testbench that also holds
kit standard cells (the logic's buffers, or a testbench's load) or a block that is not drawn yet.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Falling trip after calibration | at least 1.53, at most 1.57 | 1.5507 | V | ff_hot | main channel extracted, without the power-amplifier channel | met on the schematic |
| Falling trip after calibration, every mismatch sample, slow corner at 0 C | at least 1.525, at most 1.575 | 1.5514 | V | ss_cold sample 11 | main channel extracted, without the power-amplifier channel | met on the schematic |
| Rising trip less falling trip | at least 0.02, at most 0.04 | 0.034828 | V | ss_cold | main channel extracted, without the power-amplifier channel | met on the schematic |
| Worst reset level over supply, from 1.1 V to the rising trip on a 10 us ramp from 0 V and until calibration finishes | at most 0.1 | 0.0046013 |  | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Reset asserted after the supply crosses 50 mV below the falling trip, falling at 0.1 V/us from 1.8 V | at most 2 | 0.04106 | us | ss_cold | main channel extracted, without the power-amplifier channel | met on the schematic |
| Clock cycles from the logic leaving reset to calibration done, on the 10 us ramp | at most 40 | 33 | cycles | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Calibrated code against the code from a static sweep of the same circuit | at most 1 | 0 | LSB | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Quiescent supply current after calibration | at most 20 | 4.5004 | uA | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Falling trip after calibration, stretch | at least 1.54, at most 1.56 | 1.5507 | V | ff_hot | main channel extracted, without the power-amplifier channel | met on the schematic (stretch) |
| Quiescent supply current, stretch | at most 8 | 4.5004 | uA | tt | main channel extracted, without the power-amplifier channel | met on the schematic (stretch) |
| Whole monitor at the typical corner: falling trip after calibration | at least 1.53, at most 1.57 | 1.5504 | V | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Reset edges over the monitor sequence: release after calibration, assert on the slow fall, release on the slow rise, assert on the droop | at least 4, at most 4 | 4 | edges | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Supply at which the bias current is within 10% of its settled value, on ramps from 0 V | at most 1.45 | 1.323 | V | ss_cold ramp_us=10 | ew_bias extracted | met |
| Peak loop gain of the self-biased current loop over frequency | at most -3 | -9.0645 | dB | ff_hot | ew_bias parts extracted | met |
| Model falling trip against the transistors at the same corner | at most 5 | 0.15023 | mV | ff_hot | model, and main channel extracted, without the power-amplifier channel | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | RTL and model | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | RTL | met |
| Worst setup or hold slack of the routed logic at the slow corner, 5% derate | at least 0 | 1.0466 | ns | tt | routed logic | met |
| Worst setup or hold slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.1982 | ns | tt | routed logic | met |
| Routing and antenna violations of the routed logic | at most 0 | 0 | violations | tt | routed logic | met |
| Falling trip of the power-amplifier channel after calibration at every code, against 1.55 - 0.06 (7 - k) V, VPA falling at 2 mV/us | at most 20 | 2.2088 | mV | ss_cold | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Smallest rising trip less falling trip of the power-amplifier channel over the eight codes, VPA at 2 mV/us | at least 0.02 | 0.030101 | V | ff_hot | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Largest rising trip less falling trip of the power-amplifier channel over the eight codes, VPA at 2 mV/us | at most 0.04 | 0.037532 | V | ss_cold | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| PA_RESET_N asserted after VPA crosses 50 mV below the code-7 trip, falling at 0.1 V/us | at most 2 | 0.93869 | us | ss_cold | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Worst PA_RESET_N level from 1.1 V until the second search ends, channel enabled from power-up | at most 0.1 | 3.1006e-06 |  | ff_hot | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| PA_RESET_N falls outside the slow falls, PA_SEL changed seven times with VPA above both trips (F4) | at most 0 | 0 | edges | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| PA_RESET_N asserted after the decode register takes a code whose trip lies above VPA (F4) | at most 2 | 0.43996 | us | ss_cold | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Clock edges between the decode register taking a trip above VPA and PA_RESET_N falling, with the clock stopped after the register's edge (F4) | at most 0 | 0 | edges | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| RESET_N falls after its first release, through the second search and every VPA fall and PA_SEL change | at most 0 | 0 | edges | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| RESET_N low within 1 us of the supply falling through 1.55 V, on a droop to 0.5 V after calibration (P1) | at most 1 | 0.44983 | us | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Worst reset level from 1.1 V down until the new calibration ends, droop to 0.5 V (P1) | at most 0.1 | 0.0047329 |  | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Code of the new calibration after a droop to 0.5 V against the first calibration's (P1) | at most 1 | 0 | LSB | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| First release after the droop to 0.5 V, against the rising trip (P1) | at least -2 | 39.943 | mV | ss_cold | main channel extracted, without the power-amplifier channel | met on the schematic |
| Unit current back within 10% of its value within 10 us of the supply passing 1.45 V on its way back, worst of ten droops to 0.2-1.0 V (P2) | at most 10 | 2.4462 | us | ss_cold | ew_bias extracted, ew_pa_bias as schematic | met on the schematic |
| Code of the second search after a supply sag to 1.45 V cut the first try, against a static sweep of the second core (F3) | at most 1 | 0 | LSB | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Second searches begun before the sag to 1.45 V, so the sag falls during one and the code comes from a search started again (F3) | at least 1 | 1 |  | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Worst PA_RESET_N level from 1.1 V until the second search ends, through the sag (F3) | at most 0.1 | 3.1005e-06 |  | ff_hot | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Second code at least one step from either end of the range | at least 1 | 15 | LSB | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| CMP2 changes exactly once over the static sweep of the second code (E1) | at least 1, at most 1 | 1 |  | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| CMP2 high at code 0 of the second static sweep, so a rising code drives CMP2 low (E1) | at least 1 | 1 |  | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| CMP2 low at code 31 of the second static sweep (E1) | at most 0 | 0 |  | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| RESET_N falls after its release, through three rises and two falls of PA_EN and two second searches (F2) | at most 0 | 0 | edges | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| POR_N falls after the first calibration, through every PA_EN edge (F2) | at most 0 | 0 | edges | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Worst PA_RESET_N level while PA_EN is low and until the second search ends, also with PA_EN low for 5 us during a search | at most 0.1 | 8.2458e-06 |  | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| PA_RESET_N asserted after PA_EN falls, with no clock needed | at most 100 | 4.789 | ns | ss_cold | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Supply current added by the power-amplifier channel with PA_EN high, after its search | at most 3 | 2.4431 | uA | tt | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Supply current with PA_EN low after the channel has run, against before it first ran | at least -20, at most 20 | -2.5162 | nA | ss_cold | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Current drawn from VPA with PA_EN high, VPA at the corner's level (1.98 V at ff_hot) | at most 1 | 0.7554 | uA | ff_hot | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Current drawn from VPA with PA_EN low | at most 10 | 3.766 | nA | ss_cold | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Static falling trip that each of the eight falling taps places, against 1.55 - 0.06 (7 - k) V, VPA at each trip | at most 2 | 1.032 | mV | ff_hot | ew_divider_pa as schematic | met on the schematic |
| Current of the power-amplifier divider from VPA at 1.98 V with PA_EN high | at most 1 | 0.7552 | uA | ff_hot | ew_divider_pa as schematic | met on the schematic |
| Local unit current of ew_pa_bias against the shared one, PA_EN high | at least 0.9, at most 1.1 | 1.0313 |  | ff_hot | ew_bias and ew_core extracted, ew_pa_bias and ew_stage2_pa as schematics | met on the schematic |
| Local bias lines within 1% of a unit current of their level after PA_EN rises, before the second search starts 16 cycles of the 1 MHz clock later | at most 16 | 9.072 | us | ss_cold | ew_bias and ew_core extracted, ew_pa_bias and ew_stage2_pa as schematics | met on the schematic |
| Current drawn from VPA at 1.98 V with VDD held at 0 V (F1) | at most 10 | 1.0909 | nA | ss_cold | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| VDD floating, tied to VSS through 1 Mohm, with VPA at 1.98 V (F1) | at most 10 | 0.0034075 | mV | ff_hot | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| VPA floating, tied to VSS through 1 Mohm, with the monitor powered and PA_EN high | at most 10 | 0.0092339 | mV | ff_hot | main channel and both cores extracted, the power-amplifier blocks as schematics | met on the schematic |
| Supply at which the bias current is within 10% of its settled value, on ramps from 0 V, with PA_EN high (F2) | at most 1.45 | 1.3315 | V | ss_cold ramp_us=10 | ew_bias extracted, ew_pa_bias as schematic | met on the schematic |
| Unit current back within 10% of its value within 10 us of the supply passing 1.45 V on its way back, worst of ten droops, with PA_EN high (F2) | at most 10 | 2.7467 | us | ss_cold pa_en=1 | ew_bias extracted, ew_pa_bias as schematic | met on the schematic |
| Code of the first calibration of a slow power-up, no reference below 1.2 V, against a static sweep | at most 1 | 0 | LSB | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Code after recovering from a sag to 1.1 V, against a static sweep | at most 1 | 0 | LSB | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Worst reset level below 1.5 V from 1.1 V up, slow power-up and a sag, no reference below 1.2 V | at most 0.1 | 0.016165 |  | ff_hot | main channel extracted, without the power-amplifier channel | met on the schematic |
| POR_N held low while the supply lies between 1.0 and 1.2 V | at most 0.1 | 0.0043105 |  | ff_hot | main channel extracted, without the power-amplifier channel | met on the schematic |
| POR_N rises once on the slow power-up of the sag testbench, from 0.65 V until the supply leaves its top (G1) | at least 1, at most 1 | 1 | edges | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Code after a supply dip to 1.1 V during the search, against a static sweep | at most 1 | 0 | LSB | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Worst reset level from 1.1 V until the last calibration ends, with a dip during the search | at most 0.1 | 0.015942 |  | ff_hot | main channel extracted, without the power-amplifier channel | met on the schematic |
| First release after a calibration between the trips, against the rising trip of the same run (R1) | at least -2 | -0.036965 | mV | ff_hot | main channel extracted, without the power-amplifier channel | met on the schematic |
| Worst reset level from 1.1 V until the first release, supply held between the trips (R1) | at most 0.1 | 0.0039691 |  | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Falling tap over the supply, 54 of 93 units (R2) | at least 0.58006, at most 0.58123 | 0.58064 |  | ss_cold | ew_divider extracted | met on the schematic |
| Rising tap over the supply, 53 of 93 units (R2) | at least 0.56932, at most 0.57046 | 0.56989 |  | ff_hot | ew_divider extracted | met on the schematic |
| Calibrated code against a static sweep of the same sample (R3) | at most 1 | 1 | LSB | ss_cold sample 6 | main channel extracted, without the power-amplifier channel | met on the schematic |
| Mean falling trip after calibration over the mismatch samples, within 1 mV of 1.55 V | at least 1.549, at most 1.551 | 1.55 | V | ss_cold, mean of 30 samples | main channel extracted, without the power-amplifier channel | met on the schematic |
| Calibrated code at least one step from either end of the range (R5) | at least 1 | 8 | LSB | ss_cold sample 12 | main channel extracted, without the power-amplifier channel | met on the schematic |
| CMP changes exactly once over the static sweep of every mismatch sample, so the trim bits weigh in order (E1) | at least 1, at most 1 | 1 |  | ss_cold sample 1 | main channel extracted, without the power-amplifier channel | met on the schematic |
| CMP high at code 0 of the static sweep of every mismatch sample, so the trim runs the right way (E1) | at least 1 | 1 |  | ss_cold sample 1 | main channel extracted, without the power-amplifier channel | met on the schematic |
| CMP low at code 31 of the static sweep of every mismatch sample, so the trim runs the right way (E1) | at most 0 | 0 |  | ss_cold sample 1 | main channel extracted, without the power-amplifier channel | met on the schematic |
| CMP changes exactly once over the static sweep, so the trim bits weigh in order (R4, E1) | at least 1, at most 1 | 1 |  | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| CMP high at code 0 of the static sweep, so a rising code drives CMP low (R4, E1) | at least 1 | 1 |  | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| CMP low at code 31 of the static sweep, so a rising code drives CMP low (R4, E1) | at most 0 | 0 |  | tt | main channel extracted, without the power-amplifier channel | met on the schematic |
| Comparator decision from a code change with a one-step residual, ahead of the 3 us sampling edge (R3) | at most 2.5 | 1.2593 | us | ss_cold | ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Half the trim range at the input, above 4 sigma of the input offset plus its systematic part (R5) | at least 9 | 13.078 | mV | ss_cold | ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Comparator decision from a code change with a one-step residual at 1.3 V, below the lowest falling POR_N threshold, so the logic never runs with a comparator that cannot decide (S1) | at most 2.5 | 1.3655 | us | ss_cold vdd=1.3 | ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Supply at which POR_N releases on a slow rise: above 1.2 V, below the comparator's working range | at least 1.2, at most 1.45 | 1.3981 | V | ss_cold | ew_bias, ew_divider, ew_hold extracted | met on the schematic |
| Supply at which POR_N asserts on a slow fall | at least 1.2, at most 1.45 | 1.3721 | V | ss_cold | ew_bias, ew_divider, ew_hold extracted | met on the schematic |
| POR_N rises once over the hold testbench's slow ramp up, with no chatter at release (G1) | at least 1, at most 1 | 1 | edges | tt | ew_bias, ew_divider, ew_hold extracted | met on the schematic |
| POR_N falls between its first rise and the top of the hold testbench's slow ramp (G1) | at most 0 | 0 | edges | tt | ew_bias, ew_divider, ew_hold extracted | met on the schematic |
| Supply at which RESET_N falls on the 0.1 V/us droop from 1.8 V, not above the falling trip's upper limit, so that no reset falls early (E2). The droop stops at 1.40 V, so the lower limit can't bind, and reset_delay holds the late side | at least 1.3, at most 1.57 | 1.5177 | V | ff_hot | main channel extracted, without the power-amplifier channel | met on the schematic |
| Unknown outputs after reset in Icarus, the reset test run on the routed netlist of the flow with the kit's cell models (E8) | at most 0 | 0 |  | tt | routed logic | met |
| Falling trip of the Verilog-A model after its calibration, held to the falling trip's limits (C1) | at least 1.53, at most 1.57 | 1.5509 | V | ff_hot | model | met on the schematic |
| Rising trip less falling trip of the Verilog-A model, held to the hysteresis limits (C1) | at least 0.02, at most 0.04 | 0.032392 | V | ss_cold | model | met on the schematic |
| Calibrated code of the Verilog-A model against the transistors' code at the same corner (E4) | at most 1 | 0 | LSB | tt | model, and main channel extracted, without the power-amplifier channel | met on the schematic |
| Static offset of the Verilog-A model with CAL low against the core's through the tap at codes 0, 8, 24 and 31, in the core's code steps at the input (G3) | at most 1 | 0.084753 | LSB | ff_hot | model, and ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Calibrated code of the Verilog-A model with os0 shifted to put the core's balance between codes 4 and 5, against the code that the core's static offsets give for that shift (G3) | at most 1 | 0 | LSB | tt | model, and ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Calibrated code of the Verilog-A model with os0 shifted to put the core's balance between codes 27 and 28, against the code that the core's static offsets give for that shift (G3) | at most 1 | 0 | LSB | tt | model, and ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Model self-check: CMP changes once over a static sweep of the model's 32 codes (C3) | at least 1, at most 1 | 1 |  | tt | model | met on the schematic |
| Model self-check: no change from low to high over the model's static sweep (C3) | at most 0 | 0 |  | tt | model | met on the schematic |

The quiescent current rows leave out the logic's own current, because d_cosim draws no supply
current for the logic. A probe of the monitor testbench at tt with the routed logic as kit-cell
transistors, made for the review of the macro's plan, drew 5.03 uA against 4.50 uA with d_cosim.

The redrawn hold block is quieter and a little slower. POR_N now rises once on every slow ramp
(it chattered up to 22 times before), the hold testbench holds that at every corner, and the sag
testbench sees one POR_N rise on its power-up. The bias starts up by 1.323 V on the 10 us ramp at
ss_cold (limit 1.45 V), slowed by the drawn bias lines (see the failure notes). It restarts within
2.45 us of the supply passing 1.45 V after a droop (limit 10 us). That figure was 4.70 us in the CI
run of d594e49, before the droop testbench also held ew_pa_bias, whose copy gate sits on VBP, with
PA_EN low.

The 30 mismatch samples of the CI run of d594e49 trimmed to codes 8 to 22. Their input-referred
offset was read from a slow fall at three codes: 01111, the code below the middle of the range,
10000, the code that the logic resets to, and the calibrated code. Those falls now run outside CI
(`make offset-record`), which has not been run since. The redrawn cells list their devices in
another order, so the seeds draw other values than in the run of 33e8377 and the samples of the two
runs do not match one to one. The CI run of 64bde84 trimmed the 30 samples to a falling trip of
1.5491 to 1.5514 V.

| Over 30 samples at ss_cold | Every block extracted (d594e49) | Every block extracted (33e8377) |
|---|---|---|
| Input offset at 01111 (`offset_before_mv`), mean and sd, mV | -0.79, 2.75 | -1.54, 2.32 |
| Input offset at 10000 (`offset_reset_code_mv`), mean and sd, mV | -0.01, 2.83 | -0.80, 2.30 |
| Input offset after trim (`offset_after_mv`), mean and sd, mV | 0.02, 0.34 | -0.12, 0.51 |
| Trimmed falling trip, V | 1.5491 to 1.5514 | 1.5480 to 1.5516 |
| Trimmed falling trip, mean and sd | 1.5500 V, 0.6 mV | 1.5498 V, 0.9 mV |

Each drawn block's own configuration is clean in both DRC decks, matches its schematic in LVS and
meets its rows at the three corners of that run. The core and stage 2 are biased from the drawn
bias, with their control lines through kit buffers, and stage 2 drives the drawn hold block.

| Configuration | Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| `signoff/ew_core.toml` | half the trim range at the input, mV | 14.56 | 13.08 | 16.63 | at least 9 |
| `signoff/ew_divider.toml` | falling tap ratio | 0.58064 | 0.58064 | 0.58064 | 0.58006 to 0.58123 |
| `signoff/ew_stage2.toml` | input threshold, V | 0.616 | 0.653 | 0.572 | 0.4 to 1.1 |
| `signoff/ew_stage2.toml` | delay into the hold block, worse edge, ns | 46.8 | 53.8 | 42.1 | at most 200 |
| `signoff/ew_bias.toml` | start-up supply on a 10 us ramp, V | 1.163 | 1.323 | 1.081 | at most 1.45 |
| `signoff/ew_bias.toml` | start-up supply on a 1 ms ramp, V | 1.095 | 1.132 | 1.041 | at most 1.45 |
| `signoff/ew_bias.toml` | peak loop gain, dB | -9.21 | -9.26 | -9.06 | at most -3 |
| `signoff/ew_hold.toml` | POR_N release, V | 1.385 | 1.398 | 1.366 | 1.2 to 1.45 |
| `signoff/ew_hold.toml` | POR_N rises on the slow ramp up | 1 | 1 | 1 | exactly 1 |
| `signoff/ew_hold.toml` | POR_N falls after the first rise, on the way up | 0 | 0 | 0 | none |

LVS caught both layout faults: the core's input pair with its lower drain straps exchanged, and the
divider's rising tap taken from the wrong unit. The hold block's fault, which draws XMVALID at the
logic's end again and packs POR_N beside COPY, was caught by the count of POR_N rises (26 to 28
rises at the three corners).

Runs outside CI are recorded in the Crossings record (every block's shortest testbench at six
crossings of process, supply, temperature and passives, with every block drawn, commit 3fc246f),
the Records (a reference that arrives after the search has begun, the divider's ratio spread, the
mended core's offset spread and the CI time budget) and the datasheet (the model's 1,000-sample
calibration and fall-rate sweep, the trip's drift between 0 and 70 C, and the comparator's noise).
The datasheet's table (but for its two droop rows) and records, and the late-reference record,
predate the drawn blocks, and are listed in `signoff/pending` until they are redone.

## Drawn blocks

Every analog block is drawn on the kit's layers by a short klayout.db script in `layout/`, on the
shared primitives of `layout/kit.py` (a MOSFET strip, a straight res_high_po unit and a
cap_mim_m3_1). Each script reads its device sizes from the block's netlist, the devices are joined
by straight segments listed net by net, and the ports are labelled on metal at the cell's edge.
Each block has its own configuration of kind analog, `signoff/ew_BLOCK.toml`, with DRC in both
decks, LVS, extraction and its rows on the block alone, and in `signoff/eupnea.toml` every testbench
simulates the extracted netlists of all five. The top level keeps its estimated wire loads between
the blocks.

| Block | Size, um | What the drawing keeps | Own row |
|---|---|---|---|
| ew_core | 62.2 by 56.2 | Input pair ABBA over BAAB in a closed tap ring, with end dummies; folding sources interdigitated in one n-well row between dummies; all 64 NMOS units in one array with a ring of dummies, the DAC diodes at its centre and bits 4, 3 and 2 about them, every column's source strapped to VSS on metal 1; CAL more than 2 um from the pair, behind a VDD shield, crossing FTAP and FREF alike; FTAP and FREF side by side between VSS tracks | half the trim range at the input |
| ew_divider | 153.1 by 51.4 | 93 units of w=1 l=38.6 in one row, the hysteresis unit in the middle, placed so that both taps divide the string into groups of one centroid, a dummy at each end | falling tap ratio |
| ew_stage2 | 9.7 by 6.8 | a short input wire | input threshold, delay into the hold block |
| ew_bias | 221.1 by 79.1 | the loop, start-up and cascode parts as cells of their own; ratio units in one well strip with end dummies and a PMOS diode beyond each end; NMOS diodes and sinks in D S S D order; long resistor units as straight stripes joined at alternate ends with a dummy stripe at each side | start-up supply, loop gain |
| ew_hold | 212.3 by 36.1 | replica and source stacks of the supply detector side by side; the resistor string as straight stripes with a dummy stripe at each side; each MIM in its own area; the detector's high-impedance nets behind a VSS track, away from every logic wire | POR_N release, POR_N rises on a slow ramp |

Each block's layout test checks the drawn sizes against its netlist. The tests of the core, the
divider and the bias also compute the matched groups' centroids from the script's placement, and
the hold block's test finds every high-impedance track that runs beside another net with no VSS
shape between them. `layout/render.py` made the pictures from the GDS.

![ew_core layout](doc/ew_core_layout.png)

![ew_divider layout](doc/ew_divider_layout.png)

![ew_stage2 layout](doc/ew_stage2_layout.png)

![ew_bias layout](doc/ew_bias_layout.png)

![ew_hold layout](doc/ew_hold_layout.png)

## Running it

| Command | What it does |
|---|---|
| `make` | Compiles the logic and its testbench wrappers for d_cosim, the Verilog-A model (OpenVAF) and the drawn blocks into `build/` |
| `make sim` | Runs the monitor testbench at the typical corner and prints its figures |
| `make test` | Runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | Draws every analog block into `build/gds/` (also part of `make`) |
| `make layout-png` | Renders the drawn blocks into `doc/ew_BLOCK_layout.png` |
| `make divider-mismatch` | Runs the divider alone over the 30 mismatch samples at ss_cold, extracted and schematic, outside CI |
| `make crossings` | Runs the shortest testbench of each block at the crossings of `bench/crossings.toml`, outside CI |
| `make lateref` | Runs the late-reference record of `bench/lateref.toml`, outside CI |
| `make offset-record` | Runs the comparator's offset at zero correction, at the reset code and after trim over the 30 mismatch samples at ss_cold, outside CI |
| `make pa-mismatch` | Runs both channels over the 30 mismatch samples at ss_cold, one power-amplifier code a sample, outside CI |
| `make pa-tap-mismatch` | Runs the power-amplifier divider's sixteen tap ratios over the 30 mismatch samples at ss_cold, outside CI |
| `make flow` | Runs the stock OpenROAD flow on the logic (`flow/run_flow.sh`, also the `flow` testbench) |
| `make model-records` | Runs the model's 1,000-sample calibration and its fall-rate sweep at ss_cold, outside CI |
| `make tempdrift`, `make noise` | Run the temperature-drift and noise records of `bench/records.toml` at tt, outside CI |
| `make plots` | Makes the datasheet's plots in `doc/` from the run folders of the last `signoff run` |

`.ci/run` installs make, Python and pip from the distribution where they are missing and the Python
packages, checks that every tool is present, and calls `make test`.

## Tools

The project needs ngspice 45 with d_cosim and the Icarus bridge (`ivlng`), Icarus Verilog, OpenVAF
for the model, Python 3 with NumPy, pytest, Matplotlib and the klayout module,
Magic, netgen and KLayout for the drawn blocks' checks, OpenROAD, Yosys and OpenROAD-flow-scripts
under `FLOW_HOME` for the logic's flow, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command
installed on the build machine. `signoff` judges the figures that the testbenches print against the
locked limits in `signoff/eupnea.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, `ew_core.spice` joining the preamplifier and trim DAC, `ew_monitor.spice` at the top, and the three scripts that type out the two dividers and the DAC |
| `rtl/` | The calibration logic |
| `bench/` | ngspice testbenches, the monitor without its power-amplifier channel for the long ones, the configurations of the records, and in `bench/cosim/` the d_cosim wrappers of the logic |
| `eupnea/` | Python measurements that the testbenches call after each run |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | The configurations of the monitor and of each drawn block, the locked limits and the list of open items |
| `layout/` | One drawing script a block, the kit's layer helpers and primitives, and the renderer of the pictures |
| `model/` | The Verilog-A model of the analog part of the monitor, and the subcircuit that puts it and the logic in place of the analog blocks |
| `flow/` | The OpenROAD flow script of the logic, its configuration, constraints and report reader |
| `doc/` | The datasheet and its plots, the design review tables, the design failures, the crossings and the records |
