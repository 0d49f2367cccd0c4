Design failures
===============

Each failure met while designing is kept here with its cause and fix. A limit that is still missed
lists every attempt with its figure, and stays in ``signoff/pending`` until it is met or three
attempts show it out of reach.

Supply detector released at 0.9 V
---------------------------------

The first supply detector in ew_hold compared a current (VDD - Vgs)/R through an NMOS diode with a
mirrored bias current. Below about 1 V the bias PMOS (Vsg near 1.04 V at the unit current) starves,
the mirrored current vanishes, and POR_N rose at 0.9 to 1.0 V. The detector now compares a PMOS
replica of the bias diode over bias resistor units with the bias copy, so a starved bias starves the
replica too. V_POR was then 1.30 to 1.36 V rising at the three corners (``hold`` testbench), and
is 1.365 to 1.397 V since the fix for a fast sag below.

Reset released for 200 ns during a fast sag
-------------------------------------------

``sag`` testbench at ff_hot, supply from 1.98 V to 1.1 V in 7 us with the reference lost below
1.2 V. The supply detector asserts about 1 us behind a falling supply, so between 1.2 V and 1.17 V
the logic was still out of reset with CAL_DONE high, and CMP read high against the lost reference.
RESET_N rose for 200 ns at 1.19 V. Fix: a release filter in ew_hold. RESET_N still asserts at once
but releases only after the release condition has held for about 1.5 us. The measured rising trip
moves up by about 1 mV (``monitor`` at ff_hot, 1.5803 V against 1.5792 V before).

POR_N late on a fast sag
------------------------

Same run. POR_N asserted at 1.167 V, so the row ``sag_por`` (POR_N low between 1.0 and 1.2 V) was
missed at ff_hot. The logic sat in its done state for those 300 ns and reset stayed asserted, but
the row is kept as written.

Attempt 1: the detector string was halved to 12 units at twice the current and the replica and
mirror PMOS were made four times smaller, to cut the string's RC and the replica's gate load. In a
0.126 V/us fall at ff_hot POR_N then asserted at 1.177 V, while the static threshold fell to
1.22 to 1.28 V and the rising threshold broke (0.81 V at tt). Reverted.

We probed the detector alone (bias, ew_hold and its loads) on the same fall. The replica's gate
node REPLICA carries about 90 um2 of gate and is pulled down only by the string current, so the
replica's Vsg lags a falling supply, and that lag made most of the 0.125 V. The SENSE inverter
added little. At ff_hot a stronger SENSE inverter or a doubled source mirror made POR_N later,
because each adds load on SENSE or REPLICA. Smaller replica and mirror PMOS cut the lag to 0.06 V
but, being shorter and narrower than the bias copy, out-ran the starved copy below 1 V and
released POR_N at 0.82 to 0.90 V on a slow rise. That is how attempt 1 broke.

Attempt 2 is the fix. The devices stay as they were, the string is shortened to 11 units and runs
at a full unit, and the sink is doubled to two copies of COPY. Less than half the string resistance
cuts the RC behind the lag, and the Vsg at a full unit lifts the static threshold. In the ``hold``
testbench POR_N releases at 1.384, 1.397 and 1.365 V and asserts at 1.359, 1.373 and 1.337 V (tt,
ss_cold, ff_hot). On the 0.126 V/us fall, in a probe deck of the detector alone that is not
kept, it asserts at 1.272, 1.297 and 1.243 V. ``sag_por`` is met at all three corners with a
ratio of at most 1.6e-5 (``sag`` testbench). The monitor's quiescent current rises from 4.29 to
4.49 uA at tt. These figures come from ``signoff sim`` of each testbench at each corner, and the
CI run named in the README repeats them.

Bias restart after a droop
--------------------------

The first start-up branch of ew_bias kicked the loop while START, a MIM capacitor charged from the
loop current, was below an inverter's threshold. At power-up from 0 V that works. When the supply
drooped below about 1 V and came back, START was still charged above the threshold, the kick did not
fire, and the loop regrew from its leakage or not at all. The ``droop`` testbench, run on the former
ew_bias (``signoff sim signoff/eupnea.toml droop --corner tt,ss_cold,ff_hot`` on a copy of commit
953f3ec with the testbench added), shows it. At ss_cold the unit current was still 7 to 26 pA,
against 83 nA before the droops, 40 us after the supply came back from seven of the ten droops.
Only the fast droop to 0.2 V, the brief one and the one with a 5 us return restarted the loop. At tt
and ff_hot every droop restarted, the slowest after 5.8 and 2.8 us. Reset is held by ew_hold while
the bias is off, so the monitor did not release falsely, but it stayed in reset.

The fix compares START with the supply instead of with a fixed threshold. A low-threshold PMOS
(XMDETECT) pulls KICK up whenever VDD stands about 0.5 V above START, and a unit copy of the sink
(XMSENSE) holds KICK down whenever the loop carries current. After any droop, the supply comes back
faster than START can follow, so the kick fires until the loop runs. The ``droop`` testbench drives
ten droops to 0.2 to 1.0 V with 0.5 us and 5 us edges. The worst time from the supply passing 1.45 V
on its way back to the unit current inside 10% of its value is 1.54, 1.85 and 1.32 us at tt, ss_cold
and ff_hot (``signoff sim signoff/eupnea.toml droop``), against 10 us in the row ``bias_restart``.
The start-up rows did not move much. ``bias_start`` reads 1.21 V at worst, and the loop gain stays
near -9 dB.

Time reversal in the deep droop testbench
-----------------------------------------

The ``deepdroop`` testbench takes the whole monitor through calibration, then the supply to 0.5 V
in 2 us and back. With a 20 ns maximum step, ngspice rejected a time step at ss_cold just after POR_N
fell, after the logic in d_cosim had already advanced. The Icarus shim printed "time reversal" and
the run is void. The testbench now uses a 2 ns maximum step, and all three corners run to the end.
RESET_N asserts 0.26 to 0.32 us after the supply falls through 1.55 V, the new calibration lands on
the first code (16) and reset is released 39 to 44 us after the supply passes the rising trip
(``signoff sim signoff/eupnea.toml deepdroop`` at tt, ss_cold and ff_hot, with ew_core extracted).

Crossover current of the release filter
---------------------------------------

At ff, 1.98 V, 70 C with high-resistance passives (``make crossings``) the ``monitor`` testbench read
8.94 uA. The release came late there, at 50.74 us, and the fixed window from 50 to 60 us caught the
release filter's Schmitt trigger on its slow ramp. In a probe deck with each block on its own supply
meter, not kept, the trigger's feedback device XMNC conducted for about 1 us with an 88 uA peak and
46.8 pC in all. With a minimum length it was not the weak feedback device that its comment claimed.

The fix has two parts. The monitor's quiescent window now opens 3 us after the first release that
follows CAL_DONE, so a release is never counted as quiescent current. XMNC and XMPC in
ew_hold_ramp are 1 um long, which limits the crossover current in both Schmitt triggers of ew_hold
(the POR delay and the release filter). In the ``monitor`` testbench at that crossing, with ew_core
extracted, the excess supply charge over the 4 us after CAL_DONE fell from 49.7 to 19.3 pC, and the
quiescent current is 4.53 uA. The release filter is now about 1.5 us long at tt instead of 1.7 us, and the ``hold``,
``sag``, ``slowstart``, ``caldip`` and ``monitor`` rows were run again with it at tt, ss_cold and
ff_hot (``signoff sim``), all met.

Drawn core
----------

Drawing ew_core ran into the following. The first two were fixed before the layout was kept, the
last two are the cost of the drawn core.

- LVS refused the schematic's ideal wire capacitors, which have no device in the layout. They were
  removed from ew_core once it had a layout, since its extraction brings the real wire loads.
- The first DRC runs flagged nwell.1, licon.1, licon.3, licon.7, li.3, ct.2, via.2 and m1.2. Each was
  a spacing or enclosure in the drawing script, fixed there.
- The trim range at the input came out about 3% wider extracted than on the schematic, with the
  input pair drawn in fingers. That is on the safe side of ``comparator_range``.
- The comparator decides more slowly extracted than on the schematic (1.27 us against 0.90 us at
  ss_cold, the extracted figure from the CI run of commit 2de5b08), from the wiring capacitance that the drawn core adds. The 2.5 us limit of
  ``comparator_decide`` still holds.

Calibrated trip 2 mV low
------------------------

The 30 mismatch samples of the CI run of 023b372 trimmed to 1.5452 to 1.5503 V at ss_cold, and the
nominal part to 1.548 V at every corner. Two causes add up. The search keeps the largest code with CMP
high, so the residual after trim lies between zero and one step on the side that lowers the falling
trip, half a step (about 0.8 mV at the supply) on average. The comparator also lags the 1 mV/us fall
of the testbench. Its output rests at the high rail and has to slew down to the stage-2 threshold
on an overdrive that grows by 0.58 mV a microsecond, which costs about 1 mV more.

Attempt 1 moved half a unit (two DAC units in series) from FTAP during the search to FREF after it,
which centres the residual. ``signoff sim signoff/eupnea.toml monitor --corner tt,ss_cold,ff_hot``
gave 1.5498, 1.5496 and 1.5485 V, and the first five mismatch samples at ss_cold 1.5482 to 1.5496 V
with a mean of 1.5489 V, still 1.1 mV low from the lag.

Attempt 2 moved a whole unit across when CAL drops, which lifts the static trip by one step. The same monitor runs gave 1.5502, 1.5500 and 1.5505
V, and the first eight mismatch samples 1.5486 to 1.5515 V with a mean of 1.5500 V
(``signoff sim signoff/eupnea.toml mismatch --corner ss_cold --samples 8``). The row
``mismatch_trip_centre`` holds the mean over the 30 samples within 1 mV of 1.55 V.

Attempt 3 is the fix that stands. The static residual after the search lies between zero and one
whole step low, half a step on average, and the lag on the 1 mV/us fall is close to one step, so the
centre needs one and a half units, not one. The runs that compared one and one and a half units on
the same samples were not kept. One and a half units now move across when CAL drops. Two units in
series make the half unit, and both are drawn beside the offset unit in the DAC array. The CI run
of commit 2de5b08 (ew_core extracted) gave 1.5505, 1.5503 and 1.5508 V at tt, ss_cold and ff_hot,
and over the 30 mismatch samples 1.5465 to 1.5529 V with a mean of 1.5498 V, so ``mismatch_trip_centre`` is met. With the schematic core, 8 samples gave a mean of
1.5496 V (``signoff sim signoff/eupnea.toml mismatch --corner ss_cold --samples 8 --schematic``).

Model code two steps off the transistors
----------------------------------------

The first model bench took the model's offset from the core's offsets through the tap (codes 0, 15,
16 and 31 in ``bench/comparator.sp``) and nothing else. At tt its search ended at code 14 where the
transistors ended at 16, and the model tripped at 1.5476 V against 1.5505 V (2.87 mV apart,
``signoff sim signoff/eupnea.toml model --corner tt`` while the bench was written). The cause is the
trim DAC's one and a half offset units, which sit on FTAP during the search and move to FREF when
CAL drops (the fix for the low calibrated trip above). The search sees an offset about 1.7 mV lower
than the tap does. The model now has ``os_cal``, the offset shift while CAL is high, set from the
static code of the same comparator run so that the search's zero lies in the middle of that code's
step. The model then found code 16 at all three corners, 0.30 to 0.47 mV from the transistors.
That made the model's code agree with the transistors' by construction, so ``os_cal`` is now one
and a half measured code steps (``lsb_mv`` of ``bench/comparator.sp``, from codes 8 and 24) and the
model finds its own code. At tt it found 16, as the transistors did, and tripped 0.058 mV from them
(``signoff sim signoff/eupnea.toml model --corner tt``, ew_core extracted).

Comparator transfer and decision time in the model
--------------------------------------------------

The model's comparator first took v_lin from the 10 to 90 % width of the core's DC transfer. A DC
sweep of 1,000 points at 2 uV took six minutes on the extracted core, and a bisection of both
points found them equal: the transfer is a step narrower than the bisection's resolution. v_lin is
now 1 % of a code step and only keeps the model smooth.

With that v_lin and tau from the one-step decision time, the model's delay was the same at every
overdrive. The fall-rate record on the model then asserted reset only after the supply had reached
its 1.40 V floor on falls of 0.2 V/us and faster, and 125 mV below the trip at 0.1 V/us, where the
transistors' droop row asserts within tens of mV of it. A fit of v_lin and tau to decision times at
a one-code step and at a 5 mV step (``bench/model_decide.sp``) could not reach the transistors'
ratio (about 3) and sat at v_lin near 5.9 mV, which made the model's DC gain so low that its search
ended at code 18 and its trip moved 4.3 to 5.2 mV from the transistors, over the 5 mV limit at
ff_hot. The model now keeps the sharp DC transfer and lets the time constant fall with overdrive,
tau / (1 + abs(overdrive) / v_speed), with tau and v_speed fitted to the two decision times. The three
corners then agreed within 0.04 mV.

Model record stalled at a 2 ns step
-----------------------------------

The fall-rate record ran the model with ew_cal in d_cosim and a maximum step of 0.002 V over the
fall rate. At 1 V/us that is 2 ns, and the run stopped advancing at 58 us, before the fall began.
With 5 ns it finished in under a second. ``eupnea/records.py`` keeps the step at 5 ns or more and
stops a run that takes longer than 10 minutes, which then counts as a failed record.

Static code of a stuck comparator
---------------------------------

The static sweep's expected code was the largest code with CMP high, or 0 when CMP was never high.
A comparator stuck low then gave a static code of 0, and a search that also ended at 0 passed
``cal_code`` with no error. A reversed trim changes CMP once, from low to high, and passed the
one-change rows with the search and the sweep both at 31. The static code now fails when CMP never
changes, and rows hold CMP high at code 0 and low at code 31 of every sweep.

Bias start-up slowed by the drawn bias lines
--------------------------------------------

The first drawing of ew_bias ran VBN and VBP on neighbouring metal-2 tracks for 80 to 130 um. The
extraction gave each line about 80 fF, 35 fF of it to the other, against the 5 fF estimate of the
schematic, and the loop came up later on a 10 us ramp. ``bias_start`` read 1.2486 V at tt and
1.353 V at ss_cold against 1.1515 and 1.211 V on the schematic, less than 0.1 V inside the 1.45 V
limit (``signoff run signoff/ew_bias.toml`` and ``signoff sim signoff/ew_bias.toml startup
--schematic``). Each part's band now leaves an empty track between every two nets, which brings
VBN and VBP down to about 62 fF each and ``bias_start`` to 1.159 V at tt and 1.315 V at ss_cold. A
more compact ratio strip would shorten the lines further.

Divider mux tap too close to the string's ring
----------------------------------------------

The first divider drawing let the mux's substrate strip overlap the right side of the string's
ring, and the two rows of contacts came closer than 0.17 um (licon.2 in both decks). The strip's
contacts now stop 0.54 um short of its ends, and the two taps still merge.

Current window closed at ss_cold with the hold block drawn
---------------------------------------------------------

With ew_hold extracted, DELAY carries 37 fF of wire beside its 290 fF MIM, POR_N releases a little
later, and the calibration at ss_cold ends one clock later (CAL_DONE at 51.5 us against 50.5 us).
RESET_N was then released at 54.1 us, and the monitor testbench's current window, which opened
3 us after the release and closed at 60 us when the supply starts to fall, was too short to give a
figure, so ``iq`` was not measured at ss_cold (``signoff sim signoff/eupnea.toml monitor --corner
tt,ss_cold,ff_hot`` with every block extracted). On the same runs the mean supply current from 1,
1.5, 2, 2.5 and 3 us after the release to 60 us agrees within 0.1% at all three corners (4.500 to
4.502 uA at tt, 3.620 to 3.623 uA at ss_cold, 5.989 to 5.991 uA at ff_hot), so the release filter's
crossover current is over within 1 us. The window now opens 2 us after the release.

POR_N chatter at release in the drawn hold block
------------------------------------------------

In the first drawing of ew_hold, COPY (the gate of the NMOS copy mirror) ran on metal 2 beside
POR_N for 93 um, 9.06 fF between them. When POR_N rose, COPY stepped by about 37 mV, SENSE fell from
1.22 to 0.50 V, SUPPLY_LOW cleared the release delay and POR_N fell again 110 ns later. On the hold
testbench's 0.35 mV/us ramp at tt this repeated after every 5 us release delay, 22 rises between
1.383 and 1.423 V, and on the sag testbench's power-up POR_N rose 2, 2 and 3 times at tt, ss_cold
and ff_hot. RESET_N stayed low throughout because CAL_DONE was low, and the rows measured only the
first rise, so nothing failed. The same runs on the schematics gave one rise.

The quiet nets of the block now lie at the outer edge of each band behind a VSS track, and XMVALID
sits beside the sinks, which cuts COPY to about 30 um and its coupling to POR_N to 0.06 fF. POR_N
then rises once at every corner on both testbenches (``signoff run signoff/ew_hold.toml`` and
``signoff sim signoff/eupnea.toml sag`` at the three corners, commit b8c08d3). The hold testbench
runs its slow ramp with a 200 ns step, because a 1 us step counted only 9 of the 22 rises.

Model DAC compared at code 16 only
---------------------------------

``model_offset`` compared the straight line through os0 and step with the comparator figures that
the line was built from, so it checked the transistors' DAC against itself, and every corner
calibrated to code 16, where ``model_code`` can't see a wrong bit weight. With bit 3 of the
Verilog-A weighted 4 in place of 8, every model row passed. The model testbench now bisects the
model's own offset at codes 0, 8, 24 and 31 and runs two searches with os0 shifted towards codes 4
and 27, each held against the core. On commit 1db5067 the sound model is within 0.080 to 0.085 of
a code step at tt, ss_cold and ff_hot and finds codes 4 and 27 exactly, and the halved bit gives
4.05 steps and codes 8 and 31 at every corner (``signoff sim signoff/eupnea.toml model``).

Power-amplifier hysteresis over 40 mV at code 7
-----------------------------------------------

The first rising taps of ew_divider_pa (335, 319, 304, 291, 278, 267, 256 and 246 units) gave a
static hysteresis of 26.8 to 31.5 mV. On the whole monitor at tt, with VPA at 2 mV/us and PA_RESET_N
released through its 1.5 us filter, the comparator's delay added about 8.5 mV, and the measured
hysteresis was 35.1 to 40.1 mV, over the 40 mV limit at code 7 (``patrips`` at tt on commit
627928d). A unit of the string is 3.3 mV at code 0 and 6.2 mV at code 7, so the rising taps now
sit one unit lower at codes 0, 1, 2, 4, 6 and 7 (336, 320, 305, 291, 279, 267, 257 and 247 units),
for a static hysteresis of 23.2 to 27.0 mV. The same testbench then gave 30.1 to 37.5 mV over the
eight codes and three corners (commit af1ad3d, in the Records).

Second search against a slow local bias
---------------------------------------

The logic first waited ten cycles after PA_EN rose before the second search. The local bias lines
of ew_pa_bias take 9.1 us to come within 1% of a unit current at ss_cold (``pa_bias`` testbench),
which left 0.9 us at the 1 MHz clock. The wait is now sixteen cycles, and the row
``pa_bias_settle`` holds the settling time against it.

Three monitors in one testbench
-------------------------------

The first testbench of the VPA current with VDD off put three monitors in one deck, one for each
case. Icarus serves one d_cosim instance a run, so the second and third got no logic ("mismatched
XSPICE/co-simulator input counts: 9/0") and the run failed. The testbench now takes one monitor
through the three cases one after another.

Whole-monitor runs slowed by the power-amplifier channel
--------------------------------------------------------

The channel adds 488 transistors to the 390 of the main channel (the second core's extracted
netlist alone holds 224), and 432 string units with two resistors and two capacitors each. Run side
by side at tt, the monitor testbench took 497 s with the channel's blocks and 103 s on commit
842c69c without them, and with all eight cores busy a whole-monitor mismatch sample with the
channel took about 2.4 s a simulated microsecond against 1.34 s before. CI would have run for well over two hours. The
long testbenches that the channel does not change now run ``ew_monitor_without_pa``
(``bench/monitor_without_pa.spice``), the monitor without the channel's analog blocks, and the
channel's own testbenches run the whole monitor. The two-channel mismatch record runs outside CI.
These are listed in ``signoff/pending``.
