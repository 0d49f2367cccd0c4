Design review
=============

The plan was reviewed before any circuit was drawn, and again later by a second reading of the plan
and the specification. Each finding below came with a failing case. The table keeps the case, how
serious it is, what was changed, and the run that covers it. Row names are those of
``signoff/eupnea.toml`` and the locked limits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply ramped slowly, or settling at 1.565 V. The search ends between the trips and reset was
       released on the falling tap, 25 mV below the rising trip.
     - Serious
     - The logic drives WAIT, high only while it waits for its start condition, and TAP_FALL is
       RESET_N or WAIT. The exit cycles and the first release see the rising tap.
     - ``slowstart`` bench, rows ``slowstart_release`` and ``slowstart_hold``
   * - R2
     - A 31-unit string has no 1.58 V tap (17 or 18 units give 91 mV or no hysteresis).
     - Serious
     - 93 equal units, taps at 54 and 53 units (1.5500 V and 1.5792 V).
     - ``divider`` bench, rows ``divider_ratio_fall`` and ``divider_ratio_rise``; ``hysteresis``
   * - R3
     - Two microseconds a decision at ss_cold with 40 fF on the preamp output keeps a wrong bit when
       a one-step residual arrives from a rail.
     - Serious
     - Five cycles a bit, the first synchroniser flop samples three cycles after the code change, and
       the preamp output node is kept small.
     - ``cal`` bench prints ``decide_max_us``; rows ``cal_code`` and ``mismatch_code``
   * - R4
     - With the DAC's sign read the wrong way round the search ends at 11111.
     - Minor
     - Ports FTAP and FREF, and set bits sink from FREF, so a rising code drives CMP low.
     - ``cal`` bench static sweep, rows ``cal_sweep_high_at_zero`` and ``cal_sweep_low_at_full``
       (the direction) and ``cal_sweep_monotonic`` (exactly one change). ``cal_code`` alone does
       not catch it, because a reversed sweep ends at 31 too (E1).
   * - R5
     - The trim range follows absolute temperature and is smallest at 0 C.
     - Minor
     - Coverage sized at 0 C, folding sources limited in their offset.
     - ``mismatch`` bench prints the offset before trim, row ``mismatch_code_margin``
   * - R6
     - Quantisation and the ramp delay both lower the measured falling trip.
     - Minor
     - Budget lines of 2 mV and 3 mV.
     - rows ``trip_fall`` and ``hysteresis`` at every corner
   * - R7
     - The reset delay from 50 mV below the trip is normally negative.
     - Minor
     - The sign is defined, the figure is listed under ``as_printed``, and the delay from the trip
       itself is printed beside it (``trip_delay``).
     - ``monitor`` bench, row ``reset_delay``
   * - R8
     - A late reference is taken for a high supply.
     - Minor
     - An input requirement in the datasheet (VREF within 1% once the supply passes 1.2 V), which the
       testbenches model. The supply detector of the second review also keeps the logic in reset
       below 1.2 V.
     - ``sag`` bench (no reference below 1.2 V)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A dip to 1.1 V during the search, with the bias still valid, leaves the logic running with a
       comparator that cannot decide, so a wrong code is held.
     - Serious
     - ew_hold has a supply detector. POR_N is asserted below a threshold between 1.2 V and 1.45 V at
       every corner (1.337 V at the lowest), so the dip resets the logic, which calibrates again on
       the way back up. The comparator must decide within the sampling time down to 1.3 V.
     - ``caldip`` bench, rows ``dip_code`` and ``dip_hold``; ``hold`` bench, rows ``por_rise`` and
       ``por_fall``; ``comparator`` bench at 1.3 V, row ``comparator_decide_low``
   * - S2
     - Between 1.0 and 1.2 V the reference need not be valid. A sag to 1.1 V could release reset,
       and a slow ramp could run the whole search there.
     - Serious
     - The same supply detector keeps BIAS_OK and POR_N low below 1.2 V, so RESET_N is held and the
       logic waits. Its static threshold sits high enough that it still asserts above 1.2 V on a
       0.126 V/us sag, where it lags by 0.08 to 0.10 V.
     - ``sag`` bench, rows ``sag_code``, ``sag_recal_code``, ``sag_hold`` and ``sag_por``
   * - S3
     - A trim wired in reverse passes every row, because the static sweep shares the wiring and the
       mismatch limit is wider than the trim range.
     - Serious
     - The static sweep must show CMP changing exactly once, from high at code 0 to low at code 31.
       A misweighted trim changes more than once, and a reversed one changes from low to high, so
       the one-change rows alone do not catch a reversal (E1). Every mismatch sample's code is
       checked against its own sweep.
     - rows ``cal_sweep_monotonic``, ``cal_sweep_high_at_zero``, ``cal_sweep_low_at_full`` and the
       three ``mismatch_sweep_*`` rows at every sample, ``mismatch_code``, and the ``logic``
       testbench, whose known offsets put the model's code at 0, 1, 2, 29, 30 and 31

Third review and runs of the first circuit
------------------------------------------

The plan gained its drawn core, model, logic testbench and flow, and was read again against the
built netlists. Runs of the first circuit at conditions that CI does not cover added the findings
P1 to P6.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The model takes its parameters from the same divider that its transistor run simulates, so a
       tap one unit off moves both sides together and ``model_agreement`` stays clean.
     - Serious
     - Own rows hold the model's falling trip to 1.53 to 1.57 V and its hysteresis to 20 to 40 mV at
       every corner, and the model-moving fault is aimed at them.
     - ``model`` testbench, rows ``model_trip_fall`` and ``model_hysteresis``, fault
       ``divider_fall_tap_high``
   * - C2
     - A search that never tries its LSB ends within 1 LSB of every expected code, so rows with a
       1 LSB limit pass it.
     - Serious
     - Each known offset sits in the middle of a code step, and the logic testbench requires the
       exact code and the exact cycle count.
     - ``logic`` testbench, row ``logic_bench``, fault ``cal_keeps_low_bit``
   * - C3
     - With the trim's sign reversed in the model, the search keeps every bit and ends at 11111.
     - Serious
     - offset = os0 + (2c - 31) step with a positive step, taken from the core's static offsets.
     - ``model`` testbench, row ``model_offset`` (the model's offset against the core's at codes 0,
       8, 24 and 31) and ``model_code``. The direction of the transistors' trim is held by
       ``cal_sweep_high_at_zero`` and ``cal_sweep_low_at_full``. ``model_sweep_monotonic`` and
       ``model_sweep_sign`` are the model's own self-checks and can't fail on a circuit change.
   * - C4
     - A layout fault that swaps gates and drains of the input pair together keeps a consistent pair,
       which LVS matches.
     - Minor
     - The planted fault exchanges only the lower row's drain straps (FTAP with FREF).
     - ``lvs`` in ``signoff/ew_core.toml``, fault ``layout_drain_swap``
   * - C5
     - Extraction roughly doubles the whole-monitor runs, and the faults and the core's own
       configuration add to CI time.
     - Minor
     - An extracted mismatch sample was timed as soon as the core was drawn (218 s), and the mismatch
       testbench was shortened from 467 us to 375 us of simulated time.
     - the CI time in the README
   * - P1
     - A whole-monitor run at ss_cold with the supply falling 1.3 V in 2 us stopped with "time
       reversal" in the Icarus shim.
     - Minor
     - The testbench runs with a 2 ns maximum step, under which it completes at every corner. See
       ``doc/failures.rst``, time reversal in the deep droop testbench.
     - ``deepdroop`` testbench, rows ``deepdroop_assert``, ``deepdroop_hold``, ``deepdroop_code``
       and ``deepdroop_release``
   * - P2
     - After a deep droop at ss_cold the start-up capacitor stays charged, the kick does not fire and
       the bias stays off, so reset is held for good.
     - Serious
     - The start-up branch compares START with the supply and fires whenever the loop carries no
       current. See ``doc/failures.rst``, bias restart after a droop.
     - ``droop`` testbench, row ``bias_restart``
   * - P3
     - The monitor testbench read 8.9 uA at ff, 1.98 V, 70 C with high-resistance passives.
     - Minor
     - The release came late at that crossing and the current window caught the crossover current
       of the release filter's Schmitt trigger. The window now opens 3 us after the first release,
       and the trigger's feedback devices are 1 um long. The quiescent current there is 4.5 uA.
     - ``make crossings``, ``doc/crossings.rst``
   * - P4
     - The untrimmed offset was read at code 10000, one step from zero correction.
     - Minor
     - With the offset units on FREF, 01111 gives zero correction. The mismatch testbench has a fall
       at 01111 (``offset_before_mv``) and one at 10000 (``offset_reset_code_mv``).
     - ``mismatch`` testbench
   * - P5
     - A reference that arrives after POR_N releases leaves the upper bits decided against 0 V.
     - Minor
     - The datasheet requires VREF within 1% of 0.9 V before POR_N releases, that is before the
       supply passes 1.2 V. A reference-valid input is left for a later release.
     - ``make lateref``, recorded in ``doc/records.rst``
   * - P6
     - The calibrated trip sat about 2 mV low over the mismatch samples.
     - Minor
     - One and a half DAC units move from FTAP to FREF when CAL drops, which centres the trip on the
       1 mV/us fall. See ``doc/failures.rst``.
     - row ``mismatch_trip_centre``

Review of the landed monitor
----------------------------

With the core drawn, the model, the logic testbench and the datasheet in place, the monitor was read
again as a whole, with runs of the CI configuration and of the divider alone over 30 mismatch
samples. E6 to E8 (datasheet, model gaps, reset test of the routed logic) and the findings F1 to F5
on the power-amplifier channel are not yet handled and are not in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Every steering pair exchanged: the search ends at 31, the static code is 31, and
       ``cal_code`` and ``cal_sweep_monotonic`` pass. A comparator stuck low passes the sweep rows
       with no change, and the static code read 0 when CMP was never high.
     - Serious
     - Both sweep rows need exactly one change, new rows need CMP high at code 0 and low at code 31,
       and the static code fails when CMP never changes.
     - rows ``cal_sweep_monotonic``, ``cal_sweep_high_at_zero``, ``cal_sweep_low_at_full`` at every
       corner and ``mismatch_sweep_monotonic``, ``mismatch_sweep_high_at_zero``,
       ``mismatch_sweep_low_at_full`` over the samples; reversed, stuck-high and stuck-low cases in
       ``tests/test_sweep.py`` and ``tests/test_mismatch.py``
   * - E2
     - A reset that falls at 1.8 V at the start of the 0.1 V/us droop passes, because the delay
       figures are negative and the edge count is the same.
     - Minor
     - The monitor testbench prints the supply at which RESET_N falls on the droop.
     - row ``droop_reset_supply`` (1.30 to 1.57 V) at every corner
   * - E3
     - A misspelt parameter in a model card or a deck is ignored with a warning, and the run passes.
     - Minor
     - The ngspice runner fails on "Model issue", "unrecognized parameter" and "unknown parameter",
       and every text replacement that a testbench or record makes in a deck must find its text.
     - ``tests/test_run.py``, which runs a deck with a misspelt parameter
   * - E4
     - os_cal came from the transistors' static code, so the model's search had to land on the
       transistors' code, and its DAC was never compared away from code 16.
     - Minor
     - os_cal is one and a half measured code steps, so the model finds its own code. Its code is
       held against the transistors' and its offset against the core's at codes 0, 8, 24 and 31.
     - rows ``model_code`` and ``model_offset`` at every corner
   * - E5
     - In the drawn core CAL ran on metal 2 over the input pair, the pair had taps on two sides only,
       the folding row ended in FTAP units beside a gap, and FTAP and FREF had different neighbours.
     - Minor
     - CAL reaches the offset slice over the PMOS band, more than 2 um from the pair. A closed tap
       ring surrounds the pair. The folding row ends in a dummy at its own pitch at both ends.
       FTAP and FREF run side by side with empty tracks beyond them.
     - ``tests/test_layout_core.py`` (centroids, end dummies, ring, CAL clearance, neighbours),
       ``signoff/ew_core.toml``
   * - E9
     - The divider's ratio sigma, 0.067% over 30 samples at ss_cold, is 1.04 mV at the trip, the
       largest term of the trimmed trip's spread, which the calibration can't see.
     - Minor
     - Units of w=1 l=38.6 in place of w=0.5 l=18.3, 4.2 times the body area and two contacts
       across each head, placed in one row mirrored about its middle so that the 54 lower and 39 upper
       units share one centroid. The ratio sigma over the same 30 samples is 0.031% on the schematic
       and 0.035% extracted (0.55 mV at the trip), from ``make divider-mismatch`` on commit c71c3ce.
     - ``make divider-mismatch``, recorded in ``doc/records.rst``; ``tests/test_layout_divider.py``;
       the mismatch rows with the divider extracted

Review of every block drawn
---------------------------

With all five analog blocks drawn, the drawing scripts and their GDS were read again (devices, nets
and centroids measured with klayout.db), together with the extracted wiring, the testbenches and
measurements behind the E rows, and the list of open items. The review also ran the hold testbench
with every POR_N edge counted, a model with one DAC weight halved, misspelt instance parameters and
the divider over 600 mismatch samples. The findings are G1 to G6 and five minor ones.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In the drawn hold block COPY ran on metal 2 beside POR_N for 93 um (9.06 fF). On the hold
       testbench's 0.35 mV/us ramp at tt, POR_N rose 22 times between 1.383 and 1.423 V, and on the
       sag testbench's power-up 2, 2 and 3 times at tt, ss_cold and ff_hot. No row counted the
       edges.
     - Serious
     - The quiet nets (COPY, SENSE, BIAS_SENSE, DELAY, RDELAY, REPLICA, STRING10, VBP) lie at the
       outer edge of each band behind a VSS track, their spines keep 1.05 um from other columns,
       and XMVALID sits beside the sinks, so COPY is about 30 um long. POR_N to COPY is now
       0.06 fF.
     - rows ``por_rises`` and ``por_falls_rising`` at every corner in the hold block's own
       configuration and in the monitor's, ``sag_por_rises``; the fault ``hold_copy_beside_por``;
       the quiet-net check in ``tests/test_layout_hold.py``
   * - G2
     - The drawn cells have no common frame (rails on different metals, no outline, pins on every
       side), so the macro can't be joined by a short script.
     - Serious
     - Left for the macro, where every cell moves onto one frame. The hold block already keeps the
       frame's quiet-net rule.
     - not yet covered
   * - G3
     - With ``8.0*b3`` written ``4.0*b3`` in the model every model row passed, because
       ``model_offset`` compared the line through os0 and step with the figures it was built from,
       and every corner calibrates to code 16.
     - Serious
     - The model testbench bisects the Verilog-A's own offset at codes 0, 8, 24 and 31 with CAL low
       and compares it with the core's. Two more searches shift os0 so that the core balances
       between codes 4 and 5 and between 27 and 28, and each code is held against the code that
       the core's static offsets give (the comparator testbench gains codes 4, 5, 27 and 28).
     - rows ``model_offset``, ``model_code_low`` and ``model_code_high`` at every corner; the fault
       ``model_dac_weight_half`` misses all three at every corner (4.05 LSB, codes 8 and 31 against
       4 and 27)
   * - G4
     - ``add=0.12`` or ``Wx=0.84`` on a kit device simulates with no message, and LVS does not
       compare ad, as, pd or ps.
     - Serious
     - A test reads every kit-device instance in ``spice/``, ``bench/`` and ``model/`` and fails on a
       key outside the device's own set, on a MOSFET without w, l, ad, as, pd and ps, and on a kit
       device that it does not know.
     - ``tests/test_instances.py`` with the case ``tests/cases/misspelt_instance_keys.sp``
   * - G5
     - The crossings ran before the divider was resized and stage 2, the bias and the hold block
       were drawn, and the datasheet's table, model parameters and plots come from a run before the
       E repairs, while the list of open items was empty.
     - Serious
     - ``make crossings`` was run again with every block drawn and is recorded with its commit. The
       datasheet and the records that predate the drawn blocks are listed in ``signoff/pending``
       until they are redone.
     - the Crossings record; ``signoff/pending``
   * - G6
     - The stage-2 and core testbenches biased their block from ideal 100 nA sources and drove the
       code lines from ideal sources, and the stage-2 testbench was DC only.
     - Minor
     - Both testbenches take their bias from the drawn ew_bias and their code and control lines
       through kit buffers. The core drives the drawn stage 2, and stage 2 drives the drawn hold
       block and the logic's buffer, with a transient that measures its delay into that load.
     - ``core_range`` in the core's configuration; ``stage2_threshold`` and ``stage2_delay`` in
       stage 2's
   * - Minor
     - ``droop_reset_supply``'s 1.30 V lower limit can't bind on a droop that stops at 1.40 V.
     - Minor
     - The row's text now says that its lower limit does not bind and that ``reset_delay`` holds
       the late side.
     - row ``droop_reset_supply``
   * - Minor
     - ew_bias's PMOS diodes sat 51 um from the ratio units' centroid, and the NMOS diodes and sinks
       were placed AABB.
     - Minor
     - One PMOS diode strip beyond each end of the ratio strip, mirror images of each other, and
       the NMOS diodes and sinks in D S S D order.
     - ``tests/test_layout_bias.py``
   * - Minor
     - The divider's hysteresis unit sat at column 92 of 93, so the rising tap's groups were 1.3 um
       off centre (130 ppm for a 1%/100 um gradient).
     - Minor
     - The hysteresis unit is in the middle of the row and three pairs about it are split
       crosswise, so both taps divide the string into groups of one centroid.
     - ``tests/test_layout_divider.py``
   * - Minor
     - CAL and OFFSET coupled 0.67 and 0.84 fF into FTAP against 0.11 and 0.12 fF into FREF.
     - Minor
     - CAL climbs behind a VDD shield and crosses FTAP and FREF three times each, and OFFSET lies
       behind VSS tracks on both sides of the pair. The extraction gives 0.22 and 0.15 fF for CAL
       and 0.20 and 0.17 fF for OFFSET. About 0.05 fF of CAL's difference was not traced.
     - ``tests/test_layout_core.py`` (equal crossings, the shield, the tracks beside FTAP and FREF)
   * - Minor
     - The core's NMOS sources ran on li with no strap (about 21 uV at the input).
     - Minor
     - A metal 1 strap runs from every array column's source to the VSS rail.
     - ``tests/test_layout_core.py``

Review of the plan beyond the specification
-------------------------------------------

Before the power-amplifier channel was built, its plan was read against the landed monitor, and
the review of the landed monitor still had three items open (E6 to E8). The findings on the plan are
F1 to F5. The channel's plan already carried their fixes, and the table says what was built and what
covers each one.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With VDD at 0 V and VPA at 1.98 V, PMOS halves of the tap switches would put p+ on the taps
       in n-wells on VDD, about 3.5 uA from VPA into VDD, pulling a floating VDD toward a volt.
     - Serious
     - The string's switch is an NMOS at its foot. The tap mux is regular-threshold NMOS only, in
       two levels, with its gates driven from VDD, and VTAP2 is tied to VSS while PA_EN is low. The
       second core's own tap switch pair stays as drawn: with VDD off, VTAP2 rises at most 27.5 mV.
       With VDD held at 0 V the whole monitor draws 0.24 to 1.09 nA from VPA, and a VDD floating
       through 1 Mohm stays under 4 uV.
     - rows ``pa_vdd_zero``, ``pa_vdd_floating`` and ``pa_vpa_floating`` at every corner; the fault
       ``divider_pa_pmos_head`` (a PMOS head switch with its well on VDD) draws about 11 mA from VPA
       there
   * - F2
     - Joining the cold second core's gates to the live shared bias lines steps VBP by about
       0.3 V and resets the main channel.
     - Serious
     - ew_pa_bias takes one unit copy from the shared VBP, whose gate is never switched, into local
       diodes. Its unit current is 0.99 to 1.03 times the shared one, the local lines settle in 5.8
       to 9.1 us, and the shared VBP moves about 2 mV at the PA_EN edges.
     - rows ``pa_enable_main_held``, ``pa_enable_por_held``, ``pa_bias_unit``, ``pa_bias_settle``,
       ``bias_start_pa`` and ``bias_restart_pa`` at every corner
   * - F3
     - A second search waiting only for the first could start during a sag to 1.42 V, where the
       comparator is not qualified, and keep a code up to 16 steps off.
     - Serious
     - The second search runs only while RESET_N and PA_EN are high, after the first search, and
       starts again from the MSB when RESET_N falls during it.
     - the logic testbench's case ``pa_reset_fall``; rows ``pa_code``, ``pa_sag_cuts_search`` and
       ``pa_sag_hold`` on a sag to 1.45 V during the second search, at every corner
   * - F4
     - A four-cycle hold on a PA_SEL change would leave PA_RESET_N high for good with the clock
       stopped, and assert up to 4 us late.
     - Serious
     - No hold. The decode register takes a code after two matching synchronised samples, and each
       tap switch turns off at once and on 28 to 38 ns later, so the mux breaks before it makes.
     - the logic testbench's case ``pa_select``; rows ``pa_sel_no_false_reset``, ``pa_sel_assert``
       and ``pa_sel_assert_clockless`` at every corner
   * - F5
     - A slow fall through the eight codes at every mismatch sample would make each sample four to
       five times longer.
     - Serious
     - One slow VPA fall a sample, at a code that turns with the sample, in a mismatch record of
       both channels. With the channel's blocks in it, a whole-monitor run is 1.8 times slower with
       all cores busy, so the record runs outside CI and the CI mismatch testbench keeps the main
       channel alone.
     - the rows of ``bench/pa_records.toml`` (``make pa-mismatch``); listed in ``signoff/pending``
   * - E6
     - The datasheet falls short of what a user designs with.
     - Serious
     - Mostly not done yet. The droop response now comes from the CI run of 64bde84, and the trip
       conditions name VREF = 0.9 V beside a sentence on the trips' scaling with VREF.
     - listed in ``signoff/pending`` (datasheet)
   * - E7
     - The model had no POR_N release delay and drew its supply current at 0 V.
     - Minor
     - POR_N follows a slow-up, fast-down lag after the Schmitt trigger and switches where the lag
       crosses one half, with the delay measured from the hold block at the same corner. The supply
       current is tanh(VDD / 0.4 V) times the measured current. The datasheet's wording is not
       mended yet.
     - the model testbench's rows; ``tests/test_model.py``; the datasheet is listed in
       ``signoff/pending``
   * - E8
     - Only the RTL passed the reset test.
     - Minor
     - The flow testbench runs the same reset test on the routed netlist with the kit's cell models
       in Icarus (``flow/gate_reset.py``). A copy of that netlist with CAL2_DONE's reset pin tied
       high gave two unknown bits, in one run outside CI.
     - row ``gate_reset``
