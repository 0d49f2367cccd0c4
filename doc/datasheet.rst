Eupnea-Watch datasheet
======================

Eupnea-Watch is a brown-out and power-on-reset monitor for the 1.8 V supply of a radio transceiver
on SKY130. It drives an active-low reset, RESET_N, that is held while the supply is below its trip
point, and it is released only once the supply is above the rising trip. The falling trip is 1.55 V
and the rising trip 1.58 V, so the 30 mV of hysteresis keeps the release inside the 1.62 to 1.98 V
operating range.

A resistive divider feeds a fraction of the supply to a folded-cascode comparator, which compares it
with an external 0.9 V reference. At every power-up the monitor first cancels the comparator's own
offset. Both comparator inputs are tied to the reference and a successive-approximation search sets
a 5-bit current trim, which is then held until the next power-on reset. The trip point is therefore
set by the divider ratio and the reference, not by the offset of one particular part. The
calibration takes 33 cycles of the 1 MHz clock from the internal power-on reset, and reset stays
asserted until it has finished.

The monitor draws about 4.5 uA from the supply at 1.8 V and 27 C. It needs no trimming at test.

.. contents::
   :local:
   :depth: 1

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - Monitored supply, and the supply of the monitor itself
   * - VSS
     - supply
     - Ground, joined to the substrate
   * - VREF
     - input
     - 0.9 V reference, for example from a bandgap on the same supply
   * - CLK
     - input
     - 1 MHz clock at the supply level, needed for the calibration after each power-on reset
   * - RESET_N
     - output
     - Active-low reset, a push-pull output at the supply level

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, operating
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Supply, monitored (reset asserted below the trip)
     - 0
     -
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - VREF, from the time the supply passes 1.2 V
     - 0.891
     - 0.9
     - 0.909
     - V
   * - Source resistance at VREF (1 pF at the pin)
     -
     -
     - 10
     - kohm
   * - CLK frequency during calibration
     -
     - 1
     -
     - MHz
   * - CLK level (edges of 5 ns through 1 kohm were simulated)
     -
     - VDD
     -
     - V
   * - Load on RESET_N (one kit inverter and 20 fF were simulated)
     -
     -
     - 20
     - fF

The trips scale with VREF, because the falling trip is VREF divided by the falling tap's ratio
(0.58064, the divider row), so the allowed 1 % of VREF moves it by 1 %, about 16 mV.

The reference must be valid before the monitor's internal power-on reset (POR_N) releases the
calibration logic, which happens between 1.36 and 1.40 V on a rising supply. The monitor can't tell a
late reference from a high supply: a reference that arrives after the search has begun leaves the
upper trim bits decided against 0 V. A part whose code should lie above 15 then keeps a wrong code
until the next power-on reset (see the late-reference record in ``doc/records.rst``). A bandgap that
starts with the supply and settles before 1.2 V meets this.

The clock must run while the monitor calibrates. Without it the search never ends and RESET_N stays
asserted, which is safe but keeps the radio in reset. Once calibrated, the monitor needs no clock:
a droop asserts RESET_N through the comparator and the reset logic alone.

Normal operation
----------------

On a rising supply the monitor holds RESET_N low from about 1.1 V up. Its bias starts by itself and
a supply detector releases POR_N once the bias current is valid and the supply has passed about
1.38 V. The logic then waits, with the comparator on the falling tap, until the comparator has
reported the supply above that tap for two synchronised clock samples. Only then does it tie both
comparator inputs to the reference (CAL high) and search the trim code from the MSB down, five clock
cycles a bit. After the LSB it drops CAL, gives the comparator four cycles on the rising tap and
raises CAL_DONE. The code is held from then on.

.. list-table:: Calibration sequence, counted in rising CLK edges from POR_N
   :header-rows: 1
   :widths: 22 14 64

   * - Phase
     - Cycles
     - What happens
   * - Synchronise and wait
     - 2 or more
     - CMP passes through two flip-flops. The search starts on the third edge after the first of
       two high samples in a row. On a 10 us ramp CMP is already high, so this takes 4 or 5
       cycles, depending on where CMP rises against the clock.
   * - Search
     - 25
     - Bits 4 to 0, five cycles each. A bit is set, the comparator gets at least three cycles to
       settle, and the bit is kept while CMP stays high, because a rising code drives CMP low.
   * - Settle
     - 4
     - CAL drops and the comparator settles on the rising tap.
   * - Done
     -
     - CAL_DONE rises. RESET_N is released through a 1.5 us filter once CMP is high, that is once
       the supply is above the rising trip.

While RESET_N is asserted the comparator sees the rising tap, and once it is released the falling
tap, so a part that finishes its search with the supply between the two trips waits for the rising
trip before the first release. A droop below the falling trip asserts RESET_N within 0.54 us of the
supply crossing the trip at 0.1 V/us, at the slowest corner (ss_cold, CI run of 64bde84). Mismatch
can make a part slower, and the mismatch samples were not run on the droop. A supply that falls
below the POR_N threshold (1.34 to 1.37 V) resets the logic, which calibrates again when the supply
returns, and the release then follows about 40 us after the supply is back above the rising trip.

Electrical characteristics
--------------------------

Every figure below but the two droop rows comes from the CI run of commit 23c5482 (``.ci/run``,
``signoff run signoff/eupnea.toml``), which simulated the three corners tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low), and 30 mismatch
samples at ss_cold.
Min and max are over the corners, or over the samples where the conditions say so, and typ is tt.
The Netlist column says what was simulated. Extracted means the whole monitor with ew_core (the
preamplifier and trim DAC) as Magic extracted it from its layout and the other blocks as
schematics. All extracted means every block of the main channel as extracted, without the
power-amplifier channel. Schematic means a block testbench without ew_core. Model means the
Verilog-A model. The run of 23c5482 predates the drawing of the divider, stage 2, the bias and the
hold block. The droop rows come from the CI run of 64bde84, in which every analog block is
extracted and whose rows the README gives. The rest of the table has not yet been brought up to
that run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 6 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Netlist
   * - Falling trip after calibration
     - VREF = 0.9 V, supply falling at 1 mV/us
     - 1.5503
     - 1.5505
     - 1.5508
     - V
     - extracted
   * - Falling trip after calibration, mismatch
     - VREF = 0.9 V, 30 samples, ss_cold, mean 1.5498 V, sd 1.40 mV
     - 1.5465
     -
     - 1.5529
     - V
     - extracted
   * - Rising trip
     - VREF = 0.9 V, supply rising at 1 mV/us
     - 1.5834
     - 1.5838
     - 1.5844
     - V
     - extracted
   * - Hysteresis, rising less falling trip
     - VREF = 0.9 V, 1 mV/us
     - 32.6
     - 33.2
     - 34.1
     - mV
     - extracted
   * - RESET_N low after the supply falls through the trip
     - 0.1 V/us from 1.8 V, to 10 % of the supply, CI run of 64bde84
     -
     -
     - 0.54
     - us
     - all extracted
   * - RESET_N low after the supply falls through 1.55 V
     - droop to 0.5 V in 2 us after calibration, to 10 % of the supply, CI run of 64bde84
     -
     - 0.45
     - 0.45
     - us
     - all extracted
   * - RESET_N level while held
     - from 1.1 V on a 10 us ramp until release, share of the supply
     -
     -
     - 0.15
     - %
     - extracted
   * - Calibration length
     - clock cycles from POR_N to CAL_DONE, 10 us ramp
     - 33
     - 33
     - 33
     - cycles
     - extracted
   * - CAL_DONE after the start of a 10 us ramp
     -
     - 44.5
     - 46.5
     - 50.5
     - us
     - extracted
   * - Calibrated code against a static sweep
     - corners, and 30 samples at ss_cold
     - 0
     - 0
     - 1
     - LSB
     - extracted
   * - Release after a droop to 0.5 V
     - from the supply's return above the rising trip
     - 37.9
     - 39.8
     - 42.8
     - us
     - extracted
   * - Quiescent current, calibrated and released
     - the corner's supply and temperature
     - 3.64
     - 4.50
     - 5.97
     - uA
     - extracted
   * - POR_N release, rising supply
     - 0.35 mV/us
     - 1.365
     - 1.384
     - 1.397
     - V
     - schematic
   * - POR_N assertion, falling supply
     - 0.35 mV/us
     - 1.337
     - 1.359
     - 1.373
     - V
     - schematic
   * - Supply at which the bias is within 10 % of its current
     - ramps of 10 us and 1 ms from 0 V
     - 1.04
     - 1.15
     - 1.21
     - V
     - schematic
   * - Bias back after a droop
     - ten droops to 0.2 to 1.0 V, from the supply passing 1.45 V
     -
     - 1.54
     - 1.85
     - us
     - schematic
   * - Divider ratio, falling and rising tap
     - 54 and 53 of 93 units
     -
     - 0.58064, 0.56989
     -
     -
     - schematic
   * - Comparator input offset before trim
     - code 01111, 30 samples at ss_cold, mean -1.19 mV, sd 2.63 mV
     - -4.74
     -
     - 5.74
     - mV
     - extracted
   * - Comparator input offset after trim
     - 30 samples at ss_cold, mean -0.14 mV, sd 0.81 mV
     - -2.06
     -
     - 1.65
     - mV
     - extracted
   * - Half the trim range at the input
     -
     - 13.1
     - 14.6
     - 16.6
     - mV
     - extracted
   * - Code step at the input
     - codes 8 to 24
     - 0.84
     - 0.93
     - 1.06
     - mV
     - extracted
   * - Comparator decision after a one-step code change
     -
     - 1.03
     - 1.16
     - 1.27
     - us
     - extracted
   * - Falling trip of the model after its calibration
     - VREF = 0.9 V, parameters from block simulations at the corner
     - 1.5503
     - 1.5505
     - 1.5509
     - V
     - model
   * - Model against transistors, falling trip
     -
     -
     - 0.009
     - 0.036
     - mV
     - model, extracted

The input offsets are read from slow falls at a fixed code (the supply at the trip times the tap
ratio, less the reference), so they include the comparator's delay on that fall. The quiescent
current is the whole monitor's. The logic's own supply is not in it, because the logic runs in
Icarus, and is estimated below from the routed netlist.

Calibration logic
-----------------

ew_cal (``rtl/ew_cal.sv``) is the only logic. It has a two-flop synchroniser on CMP, a state
machine of four states, the 5-bit code, a bit index and a cycle counter, all reset by POR_N. The
same CI run took it through the kit's stock OpenROAD flow for sky130hd (``flow/run_flow.sh``) at a
1 MHz clock, with 5 % early and late derates, and timed the routed result one corner at a time.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - Cell area (22 % of the 80 by 80 um core)
     - 1401
     - um2
   * - Worst slack at the slow corner (ss, 100 C, 1.60 V), hold
     - 1.01
     - ns
   * - Worst slack at the fast corner (ff, -40 C, 1.95 V), hold
     - 0.20
     - ns
   * - Routing and antenna violations
     - 0
     -
   * - Power at tt, the timer's default switching activity
     - 1.65
     - uW

The setup checks keep more than 9 ns, set by the 10 ns bound on the wire from CMP to the first
synchroniser flop rather than by the 1 us clock, and the hold slack at the fast corner is the flow's
own hold margin. The power figure is an estimate from default activity, not from a simulated sequence. Most of
the time the logic only holds its code, so its power is mostly leakage.

The logic was also checked around the model (the ``logic`` testbench, 11 cases, no failures). Eight
known offsets, each in the middle of a code step, gave exactly the codes 0, 1, 2, 15, 16, 29, 30
and 31 in exactly 34 cycles, and a POR_N pulse during the search, a clock that stops and a supply
dip after calibration each behaved as described above. The Icarus reset test counted no unknown
output over three resets with CMP unknown.

Verilog-A model
---------------

``model/ew_monitor.va`` models the analog part of the monitor for system simulation, compiled by
OpenVAF. It is continuous in time and has no events, so it runs in any simulator that loads OSDI,
and the real ew_cal runs around it in d_cosim. The logic's lines reach the model straight from the
bridges, without the kit buffers that the transistor testbenches put between them. Its pins are
VDD, VSS, VREF, RESET_N, POR_N and CMP, with D0 to D4, CAL, CAL_DONE and WAIT as inputs from the
logic, and the power-amplifier channel's pins, which this section does not describe yet.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Quantity
     - Equation
     - Parameters from
   * - Tap
     - VTAP = VDD (ratio_rise + f (ratio_fall - ratio_rise)), f a smooth OR of RESET_N and WAIT
     - ew_divider at its operating point
   * - Comparator input
     - (1 - CAL) (VTAP - VREF)
     -
   * - Offset
     - os0 + CAL os_cal + (2 code - 31) step
     - ew_core with ew_stage2: offsets at codes 0, 15, 16 and 31 and the static code
   * - Comparator
     - tau / (1 + abs(e) / v_speed) dx/dt + x = tanh(e / v_lin), e the input less the offset,
       CMP = VDD (1 + x) / 2
     - decision times after a one-code step and a 5 mV step
   * - POR_N
     - a Schmitt trigger on VDD between vpor_fall and vpor_rise
     - ew_hold on slow ramps
   * - RESET_N
     - POR_N and CAL_DONE and CMP, asserting at once and releasing after t_release
     - ew_hold
   * - Supply current
     - iq
     - the blocks' currents

A rising code raises the offset, so step is positive, and os_cal is the trim DAC's one and a half
offset units that sit on the other folding node while CAL is high. The model testbench (``python3 -m
eupnea.model``) runs the block testbenches at the corner for every parameter, then runs the model with
ew_cal through the monitor's sequence and the whole monitor on transistors through the same slow fall.
In the CI run the two falling trips agreed within 0.04 mV at every corner, both found code 16, and the
model's hysteresis was 32.2 to 32.4 mV against 32.6 to 34.1 mV on transistors. iq is the sum of the
block testbenches' currents (5.02 uA at tt), 0.5 uA above the whole monitor's.

.. list-table:: Model parameters from the CI run of commit 23c5482
   :header-rows: 1
   :widths: 28 24 24 24

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - os0 (mV)
     - 0.718
     - 0.647
     - 0.819
   * - step (mV)
     - 0.470
     - 0.422
     - 0.537
   * - os_cal (mV)
     - -1.657
     - -1.491
     - -1.892
   * - tau (us)
     - 3.31
     - 3.50
     - 3.23
   * - v_speed (mV)
     - 0.956
     - 0.922
     - 0.922
   * - vpor_fall, vpor_rise (V)
     - 1.359, 1.384
     - 1.373, 1.397
     - 1.337, 1.365
   * - t_release (us)
     - 1.47
     - 2.08
     - 1.03

The model leaves out the divider's mismatch, the DAC's nonlinearity, the offset's dependence on
the supply and the behaviour below the POR_N threshold, where it holds RESET_N low through POR_N
alone.

Records
-------

These runs are too long for CI or need a condition that CI does not set. Each was run once, on
the circuits and testbenches of commit 23c5482, and is recorded with the command that made it.

**Calibration over 1,000 offsets, on the model.** ``make model-records`` on commit 23c5482 took the
model's parameters at ss_cold from the model testbench, then drew 1,000 values of os0 about its
nominal value with a standard deviation of 2.63 mV, the spread of the untrimmed offset over the 30
extracted mismatch samples of the CI run (seed 2026). Each sample ran the power-up, the calibration
and a fall at 1 mV/us. Every sample calibrated, the codes ran from 6 to 28 with none at either end,
and the falling trip lay between 1.54956 and 1.55126 V (mean 1.55040 V, sd 0.45 mV). This shows the
search and the trim range. It does not include the divider's mismatch or the DAC's nonlinearity,
which the transistor mismatch samples above do.

**Falling trip over the supply's fall rate, on the model.** The same make target ran the nominal
model at ss_cold through falls from 1.60 V at rates from 0.01 to 1 V/us, and took the supply at
which RESET_N crosses half the supply. The trip falls with the rate because of the comparator's
decision time. On transistors at 0.1 V/us, RESET_N fell to 10 % of the supply up to 0.54 us after
the supply passed the trip (ss_cold, CI run of 64bde84, the first table). The model of this record
puts it at 0.24 us.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fall rate (V/us)
     - Falling trip (V)
     - Below the 1 mV/us trip (mV)
   * - 0.001 (model testbench)
     - 1.5503
     - 0
   * - 0.01
     - 1.5446
     - 5.7
   * - 0.02
     - 1.5411
     - 9.2
   * - 0.05
     - 1.5339
     - 16.3
   * - 0.1
     - 1.5259
     - 24.4
   * - 0.2
     - 1.5144
     - 35.9
   * - 0.5
     - 1.4915
     - 58.7
   * - 1
     - 1.4657
     - 84.6

**Trip drift between 0 and 70 C.** ``make tempdrift`` (``bench/tempdrift.sp``, extracted core at
tt, 1.8 V) found the static code at one temperature and the static falling trip at the other, in
one ngspice run that changes the temperature before each operating point. The divider string's
resistance moved 487 ppm/K in the same run, so the kit's models followed each change. Both
temperatures gave code 16. A part calibrated at 0 C trips at 1.55186 V at 0 C and 1.55218 V at
70 C, and one calibrated at 70 C trips at the same two values, so the drift is 0.32 mV over the
range and the temperature of the calibration costs nothing for the nominal part. The static trip
lies about 1.9 mV above the ramp figures of the first table because it has no comparator delay.
Mismatch samples, whose code could change with temperature, were not run.

**Comparator noise.** ``make noise`` first ran one res_high_po divider unit (w = 0.5 um, l = 18.3
um) into 1 pF. Its noise density at 1 kHz was 14.63 nV/rtHz, equal to 4kTR within 0.001 %, so the
poly resistors make thermal noise in .noise (the kit gives them no flicker noise). Then
``bench/noise.sp`` ran .noise at tt on the extracted core, ew_stage2 and the real divider, biased at
the balance point at code 16, with the output at the preamplifier's output. The input-referred
density was 9375 nV/rtHz at 1 Hz, 220 nV/rtHz at 10 kHz and 117 nV/rtHz at 1 MHz. Integrated from
0.5 Hz to 500 kHz, the noise bandwidth of a decision that takes about 1 us, it is 100.8 uV rms at
the input, of which the divider gives 49.8 uV. That is an estimated spread of 0.17 mV rms in the
falling trip at the supply, and 0.10 of a code step for one calibration decision from the comparator
alone. ngspice has no periodic or transient noise analysis, so these figures are estimates from a
small-signal analysis at one operating point.

Plots
-----

The plots are made by ``make plots`` (``eupnea/plots.py``) from the run folders of the CI run of
commit 23c5482.

.. figure:: trip_corners.png

   Falling trip after calibration at the three corners and over the 30 mismatch samples at
   ss_cold. The red lines are the limits of the specification.

.. figure:: offset_trim.png

   Comparator input offset of the 30 mismatch samples without correction and after the search.

.. figure:: calibration.png

   Power-up at tt: POR_N releases the logic, WAIT ends once CMP is high, CAL ties the inputs
   together for the search, and RESET_N is released after CAL_DONE.

.. figure:: droop.png

   A droop at 0.1 V/us from 1.8 V at the three corners. The grey line is 1.55 V.

.. figure:: ew_core_layout.png

   The drawn core, ew_core, 62.2 by 54.7 um: the common-centroid input pair in its own tap ring,
   the PMOS folding sources in one n-well row between dummies and the NMOS unit array with the
   trim DAC at its centre.
