Records
=======

Runs that are too long for CI, or that show a condition of use rather than a row, are made with a
make target and recorded here with the commit that they ran on. The records that a user of the IP
needs (the model's 1,000-sample calibration and fall-rate sweep, the trip's drift between 0 and
70 C and the comparator's noise) are in the datasheet's Records section.

Late reference
--------------

The search compares the tap with VREF while both preamplifier inputs are tied to the reference, so
it needs the reference settled when CAL rises. The start condition cannot tell a late reference
from a high supply, because it only sees the supply. The datasheet therefore requires VREF within
1% of 0.9 V before POR_N releases, which is no later than the supply passing 1.2 V. A bandgap that
starts with the supply meets this.

``make lateref`` shows what happens when that condition is broken. It runs ``bench/lateref.sp`` on
the 30 mismatch samples at ss_cold, with ew_core extracted from its layout, twice: once with VREF following the
supply up to 0.9 V, and once with VREF held at 0 V until 30 us. In the late case POR_N released at
17.4 to 19.8 us and CAL rose at 20.5 to 23.5 us, so the reference arrived after the search had
begun. After calibration the supply falls at 1 mV/us through the trip.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure over 30 samples
     - VREF in time
     - VREF at 30 us
   * - Calibrated code
     - 9 to 20
     - 9 to 20
   * - Falling trip, V
     - 1.5465 to 1.5529
     - 1.5438 to 1.5564
   * - Mean falling trip, V
     - 1.5498
     - 1.5498
   * - Standard deviation of the trip, mV
     - 1.4
     - 2.7

Eleven samples ended on another code when the reference was late. Each of them landed on 15 or 16,
the codes next to the middle of the range on the wrong side. The MSB is decided before 30 us, and
with both inputs at 0 V the input pair is off, so the decision is set by the mismatch of the folding
branch and not by the offset. When it comes out wrong, the rest of the search can only approach
the middle of the range from that side.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 20 20

   * - Sample
     - Code in time
     - Code late
     - Trip in time, V
     - Trip late, V
   * - 3
     - 16
     - 15
     - 1.5502
     - 1.5486
   * - 5
     - 16
     - 15
     - 1.5465
     - 1.5451
   * - 7
     - 16
     - 15
     - 1.5489
     - 1.5469
   * - 11
     - 14
     - 16
     - 1.5502
     - 1.5529
   * - 14
     - 12
     - 16
     - 1.5506
     - 1.5564
   * - 15
     - 14
     - 16
     - 1.5507
     - 1.5539
   * - 17
     - 13
     - 16
     - 1.5491
     - 1.5537
   * - 21
     - 16
     - 15
     - 1.5501
     - 1.5486
   * - 24
     - 17
     - 15
     - 1.5493
     - 1.5468
   * - 26
     - 16
     - 15
     - 1.5505
     - 1.5496
   * - 27
     - 18
     - 15
     - 1.5485
     - 1.5438

Samples 24 and 27 are the ones whose code should be above 16. Sample 27 lost three codes and its
trip moved 4.7 mV down, about 1.55 mV a code at the supply. Every trip still lies inside the 20 mV
of ``trip_fall``, but only because no sample here needs a code far from the middle. A part that
needs code 28 would lose 13 codes, about 20 mV, with a late reference. That is why the condition
is in the datasheet and not left to the margin. A reference-valid input to the logic would remove
it and is left for a later release.

Run: ``make lateref`` on the commit that adds this record. Its row ``lateref_trip`` (1.53 to 1.57 V) was
met at all 60 runs.

Crossings
---------

The runs at the crossings of the specification's ranges are recorded in ``doc/crossings.rst``.

Divider ratio over mismatch
---------------------------

The calibration cancels the comparator's offset but can't see the divider's ratio, so the ratio's
spread goes straight into the trimmed trip. ``make divider-mismatch`` runs the divider alone at its
DC operating point over the 30 mismatch samples at ss_cold (seed 4242), once extracted from its
layout and once on the schematic. The ratio sigma is the standard deviation of the falling tap
ratio over its mean.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Divider
     - Ratio sigma
     - At the trip, mV
   * - w=0.5 l=18.3 units, schematic (commit 1b6058a)
     - 0.067%
     - 1.04
   * - w=1 l=38.6 units, schematic (commit c71c3ce)
     - 0.031%
     - 0.49
   * - w=1 l=38.6 units, extracted (commit c71c3ce)
     - 0.035%
     - 0.55
   * - w=1 l=38.6 units, hysteresis unit in the middle, extracted (commit 074a287)
     - 0.030%
     - 0.47

With the default seed the same runs gave 0.081% before the change, and 0.038% on the schematic and
0.037% extracted after it. The extracted netlist lists its devices in another order and holds the
two end dummies, so the same seed draws other values for it.

Moving the hysteresis unit to the middle of the row changed only the drawing, so the schematic
draws the same values as before (0.031%). The extracted figure of commit 074a287 comes from a
netlist with the units in another order, so it is a new draw and not a measured improvement.

Offset spread of the mended core
--------------------------------

The drawn core gained a closed tap ring round its input pair, dummies at the ends of its folding
row, and a CAL wire kept away from the pair. ``signoff sim signoff/eupnea.toml mismatch --corner
ss_cold --samples 30`` on commit 87ab7ff, with the mended core extracted and the other blocks still
schematics, gave the spread below, beside that of the CI run of commit 23c5482 with the core as
first drawn. The draws differ between the two netlists, so the samples do not match one to one.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Over 30 samples at ss_cold
     - First core (23c5482)
     - Mended core (87ab7ff)
   * - Untrimmed input offset (at 01111), sd, mV
     - 2.63
     - 1.93
   * - Trimmed input offset, sd, mV
     - 0.81
     - 0.80
   * - Trimmed falling trip, V
     - 1.5465 to 1.5529
     - 1.5467 to 1.5539
   * - Mean trimmed falling trip, V
     - 1.5498
     - 1.5501
   * - Calibrated codes
     - 9 to 20
     - 11 to 19

Power-amplifier trips at the eight codes
----------------------------------------

``bench/patrips.sp`` runs on the whole monitor at the three corners, in CI. Its run on commit
af1ad3d, before it joined CI, is recorded here. Both searches end by 101.5 us, then PA_SEL steps through the eight codes, 40 us each, with
VPA falling and rising at 2 mV/us through each code's trips, and PA_RESET_N gives the trip. Every
code's falling trip lies within 2.21 mV of its nominal value, the hysteresis is 30.1 to 37.5 mV,
RESET_N stays high throughout, and no PA_SEL change resets the channel. PA_RESET_N asserts 0.05 to
0.94 us after VPA crosses 50 mV below the code-7 trip at 0.1 V/us, and 0.27 to 0.44 us after the
decode register takes a trip above VPA with the clock stopped. Each run took 26 minutes beside other
simulations.

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal, V
     - Falling trip at tt, V
     - at ss_cold, V
     - at ff_hot, V
     - Hysteresis at tt, mV
     - at ss_cold, mV
     - at ff_hot, mV
   * - 0
     - 1.13
     - 1.1293
     - 1.1292
     - 1.1297
     - 34.4
     - 36.7
     - 33.0
   * - 1
     - 1.19
     - 1.1881
     - 1.1879
     - 1.1885
     - 33.8
     - 36.0
     - 32.3
   * - 2
     - 1.25
     - 1.2492
     - 1.2490
     - 1.2496
     - 32.5
     - 34.8
     - 31.0
   * - 3
     - 1.31
     - 1.3081
     - 1.3079
     - 1.3086
     - 35.1
     - 37.4
     - 33.6
   * - 4
     - 1.37
     - 1.3680
     - 1.3678
     - 1.3685
     - 32.8
     - 35.1
     - 31.2
   * - 5
     - 1.43
     - 1.4284
     - 1.4282
     - 1.4289
     - 35.1
     - 37.5
     - 33.6
   * - 6
     - 1.49
     - 1.4887
     - 1.4885
     - 1.4892
     - 31.7
     - 34.0
     - 30.1
   * - 7
     - 1.55
     - 1.5480
     - 1.5478
     - 1.5486
     - 33.7
     - 36.1
     - 32.1

Both channels over mismatch
---------------------------

``make pa-mismatch`` runs ``bench/mismatch_pa.sp`` on the whole monitor at ss_cold: both searches,
one slow VPA fall at 2 mV/us at the code that the sample's number selects (samples 1 to 8 take codes
0 to 7, sample 9 code 0 again), the main channel's 1 mV/us fall, and static sweeps of both codes. All
30 samples ran on commit b4f6f81, eight at a time, in 2908 s.

.. list-table::
   :header-rows: 1

   * - Code
     - Samples
     - Falling trip against nominal, mV
     - Second code
     - Largest code error, LSB
   * - 0
     - 4
     - -1.99 to -1.08
     - 9 to 18
     - 1
   * - 1
     - 4
     - -3.61 to -2.00
     - 12 to 19
     - 1
   * - 2
     - 4
     - -1.55 to -0.25
     - 15 to 19
     - 1
   * - 3
     - 4
     - -3.13 to -2.27
     - 12 to 16
     - 1
   * - 4
     - 4
     - -6.19 to -2.15
     - 12 to 20
     - 1
   * - 5
     - 4
     - -6.47 to -1.28
     - 9 to 16
     - 0
   * - 6
     - 3
     - -2.38 to 0.92
     - 16 to 17
     - 1
   * - 7
     - 3
     - -4.06 to -3.26
     - 14 to 19
     - 1

Every row of the record is met. The trips lie from 6.47 mV below to 0.92 mV above their nominal
values, and the second codes span 9 to 20, at least 9 steps from either end. The second search
ends one code from the static sweep's in 13 of the 30 samples, within the 1 LSB that the row allows,
and its sweep changes once in every sample. The nominal part's trips on the same 2 mV/us fall read
0.6 to 2.2 mV low at ss_cold (the trip sweep above), so the comparator's delay on the fall accounts
for part of the low side and each sample's residual offset after the search for the rest. The main
channel in the same samples trips at 1.5491 to 1.5514 V with codes 8 to 22.

Power-amplifier tap ratios over mismatch
----------------------------------------

``make pa-tap-mismatch`` runs the divider testbench of the power-amplifier channel over the 30
mismatch samples at ss_cold, at the DC operating point with VPA at each tap's own trip, on commit
af1ad3d. Each of the sixteen tap ratios spreads with a sigma of 7.9e-5 to 1.14e-4, which is 0.14 mV
at the code-0 trip (1.13 V), 0.21 mV at code 3 and 0.21 mV at code 7 (1.55 V), so three sigma stay
under 0.65 mV at every code. The worst static falling trip over the samples lies 1.41 mV from its
nominal value (the taps alone place it within 0.96 mV at ss_cold), and the static hysteresis stays
within 22.96 to 27.35 mV.

CI time
-------

The CI run of commit d594e49 (``.ci/run`` on a clean clone, 8 cores, nothing else running) took
4859 s for ``make test``. The table gives the wall time of each testbench's runs in that run, taken
from the times of the files in its run folders, with every core busy for most of it. The model
testbench runs two simulations at once.

.. list-table::
   :header-rows: 1
   :widths: 20 10 15 15 15

   * - Testbench
     - Runs
     - Mean, s
     - Longest, s
     - Sum, s
   * - mismatch
     - 30
     - 501
     - 590
     - 15024
   * - deepdroop
     - 3
     - 807
     - 842
     - 2422
   * - sag
     - 3
     - 711
     - 750
     - 2133
   * - comparator
     - 6
     - 288
     - 460
     - 1731
   * - model
     - 3
     - 477
     - 505
     - 1431
   * - monitor
     - 3
     - 438
     - 452
     - 1313
   * - cal
     - 3
     - 333
     - 346
     - 1000
   * - caldip
     - 3
     - 328
     - 369
     - 984
   * - slowstart
     - 3
     - 323
     - 351
     - 968
   * - hold
     - 3
     - 155
     - 198
     - 465
   * - flow
     - 1
     - 187
     - 187
     - 187

The other testbenches took under 40 s a run. The rows took 3796 s, the four planted faults 681 s
(the two that move model rows rerun the model testbench at every corner), and the five block
configurations about 6 minutes after them. The deep droop testbench, whose rows came last, started
only after 49 minutes and ran alone at the end, so the rows of the longest testbenches now lead the
project's rows. In the CI run of commit 49ed329, with that order and the same figures, the deep
droop testbench started after 38 minutes, the rows took 3669 s, the faults 545 s and ``make test``
4580 s. The runs add up to about 470 minutes of CPU, so no order brings the run much under an hour
on these 8 cores.

A mismatch sample is 375 us of the whole monitor, about 1.3 s of wall time a simulated us with all
cores busy. Run as two samples of each commit side by side (``signoff sim signoff/eupnea.toml
mismatch --corner ss_cold --samples 2 -j 2`` in clean clones), a sample took 5.4 minutes of CPU on
commit d594e49 and 5.0 minutes on commit fa1c428, before the hold block was redrawn and the core,
divider and bias drawings were mended. The CI run of commit 33e8377 on an earlier machine took
1362 s for all of the checks of that commit, so most of the difference lies in the machine and not
in the repairs.

The power-amplifier channel more than doubles the monitor's transistors: it adds 488 to the main
channel's 390, the second core's extracted netlist alone holding 224, and its string adds 432 units.
Run side by side at tt, the monitor testbench took 497 s with the channel's blocks in place (commit
627928d) and 103 s on commit 842c69c without them. Eight two-channel mismatch samples run at once,
with a few more simulations beside them, took 740 to 819 s each for 328 us, about 2.4 s a simulated
microsecond against 1.34 s for the samples above, so a whole-monitor run with the channel is about
1.8 times slower when every core is busy. With the channel in every whole-monitor testbench, the 470
minutes of CPU above would grow to about 850, and CI on the machine of those runs would take over two
hours. We therefore split the work:

* The testbenches that ran before the channel was added (monitor, mismatch, cal, caldip, sag,
  slowstart, deepdroop, lateref and the model testbench's transistor run) use
  ``ew_monitor_without_pa``, the monitor without the channel's analog blocks, with the channel's pins
  and the logic's PA_EN, PA_SEL and CMP2 low. On the whole monitor with PA_EN low (commit 627928d),
  the monitor testbench at tt gave the same trip (1.5504 V), hysteresis (33.8 mV) and current
  (4.5009 against 4.5004 uA) as on the monitor without the channel (commit af1ad3d).
* The mismatch testbench no longer runs the two falls with the code forced to 01111 and 10000,
  which only print the untrimmed offsets. Those falls are the offset record (``make offset-record``),
  and a sample is 260 us in place of 375 us.
* The channel's own testbenches in CI run the whole monitor: ``patrips`` (460 us, the eight codes,
  PA_SEL changes and assertion), ``pacal`` (274 us, the second search through a sag and its static
  sweep), ``paenable`` (210 us, PA_EN off and on) and ``pavdd0`` (80 us, no clock).
* The two-channel mismatch record (30 samples of 328 us) runs outside CI, by ``make pa-mismatch``.

In the CI run of commit 64bde84 (``.ci/run`` on a clean clone, 8 cores, nothing else running),
``make test`` took 2605 s. That machine ran a mismatch sample in 172 s on average, against 501 s in
the run of d594e49, so it was about twice as fast as the machine of the earlier runs. The table gives
the CPU time of each testbench's runs, taken from the times of the files in its run folders.

.. list-table::
   :header-rows: 1
   :widths: 20 10 15 15 15

   * - Testbench
     - Runs
     - Mean, s
     - Longest, s
     - Sum, s
   * - mismatch
     - 30
     - 172
     - 236
     - 5172
   * - patrips
     - 3
     - 991
     - 1091
     - 2973
   * - pacal
     - 3
     - 575
     - 639
     - 1725
   * - paenable
     - 3
     - 419
     - 443
     - 1258
   * - deepdroop
     - 3
     - 402
     - 435
     - 1206
   * - sag
     - 3
     - 311
     - 321
     - 932
   * - monitor
     - 3
     - 208
     - 213
     - 624

The other testbenches took 2792 s together, 16682 s (278 minutes) in all. The rows took 2108 s, the
five faults 306 s and the five block configurations about 3 minutes after them. On these times,
moving the long testbenches, the mismatch testbench among them, onto the whole monitor would add
about 130 minutes of CPU, and the two-channel mismatch record in place of the mismatch testbench
about 40 more.
