Crossings
=========

The three locked corners tie the process to the other conditions. ss_cold is slow transistors at
1.62 V and 0 C with high-resistance passives, and ff_hot is fast transistors at 1.98 V and 70 C with
low-resistance passives. The specification's ranges allow the other pairings as well, so we run
the monitor testbench and the shortest testbench of each block at six crossings, outside CI.
Passives stay typical unless the crossing names them.

.. list-table::
   :header-rows: 1
   :widths: 25 10 10 12 20

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives (res, cap)
   * - ``ss_1v98_0c``
     - ss
     - 1.98 V
     - 0 C
     - typical
   * - ``ff_1v62_70c``
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ``ss_1v62_0c_rlow``
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ``ff_1v98_70c_rhigh``
     - ff
     - 1.98 V
     - 70 C
     - high
   * - ``sf_1v8_27c``
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - ``fs_1v8_27c``
     - fs
     - 1.8 V
     - 27 C
     - typical

Running them
------------

``make crossings`` runs the testbenches ``monitor``, ``comparator``, ``hold``, ``startup``,
``bias_loop``, ``divider`` and ``droop`` at every crossing, two runs at a time. The crossings are
``[[corner]]`` entries of ``bench/crossings.toml``, which includes the project's configuration, so
the cells, testbenches and rows are those that CI runs. Each testbench is run with
``signoff sim bench/crossings.toml BENCH --corner`` and the six crossings, and its log goes to
``build/crossings/BENCH.log``. The target fails when any run misses a row or stops. The file lives
outside ``signoff/`` because CI runs every configuration there. ``signoff sim`` simulates ew_core
extracted from its layout, as CI does, and the other blocks from their schematics. Rows that the specification states
at the typical corner alone (quiescent current and ``function_tt``) are judged too, and we read
them as information.

Results
-------

Every row is met at every crossing. Where a testbench runs at more than one point, the worst is
given: the comparator's decision time at the crossing's supply and at 1.3 V, the bias start-up on
the 10 us and 1 ms ramps, and the bias restart over the ten droops. The calibrated code was 16 and
the search took 33 clock cycles at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 9 9 9

   * - Row (testbench)
     - Limit
     - ss 1.98 V 0 C
     - ff 1.62 V 70 C
     - ss 1.62 V 0 C low R
     - ff 1.98 V 70 C high R
     - sf 1.8 V 27 C
     - fs 1.8 V 27 C
   * - ``trip_fall`` (monitor), V
     - 1.53 to 1.57
     - 1.5504
     - 1.5507
     - 1.5506
     - 1.5506
     - 1.5505
     - 1.5505
   * - ``hysteresis`` (monitor), mV
     - 20 to 40
     - 33.5
     - 33.2
     - 32.8
     - 33.7
     - 33.0
     - 33.4
   * - ``reset_hold`` (monitor)
     - at most 0.1
     - 0.0012
     - 0.0014
     - 0.0011
     - 0.0015
     - 0.0011
     - 0.0014
   * - ``reset_delay`` (monitor), us
     - at most 2
     - -0.16
     - -0.20
     - -0.21
     - -0.14
     - -0.17
     - -0.19
   * - ``function`` (monitor), edges
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - ``iq`` (monitor), uA
     - at most 20 (stretch 8)
     - 4.70
     - 4.50
     - 4.87
     - 4.53
     - 4.49
     - 4.53
   * - ``comparator_decide``, us
     - at most 2.5
     - 1.250
     - 1.064
     - 0.965
     - 1.406
     - 1.167
     - 1.148
   * - ``comparator_decide_low`` at 1.3 V, us
     - at most 2.5
     - 1.216
     - 1.109
     - 1.046
     - 1.249
     - 1.127
     - 1.189
   * - ``comparator_range``, mV
     - at least 9
     - 14.2
     - 15.6
     - 13.3
     - 16.5
     - 14.6
     - 14.5
   * - ``por_rise`` (hold), V
     - 1.2 to 1.45
     - 1.408
     - 1.347
     - 1.421
     - 1.335
     - 1.425
     - 1.343
   * - ``por_fall`` (hold), V
     - 1.2 to 1.45
     - 1.384
     - 1.319
     - 1.399
     - 1.306
     - 1.400
     - 1.317
   * - ``bias_start`` (startup), V
     - at most 1.45
     - 1.241
     - 1.043
     - 1.218
     - 1.249
     - 1.152
     - 1.145
   * - ``bias_loop``, dB
     - at most -3
     - -9.2
     - -9.1
     - -8.9
     - -9.3
     - -9.2
     - -9.2
   * - ``bias_restart`` (droop), us
     - at most 10
     - 1.65
     - 1.50
     - 1.56
     - 1.63
     - 3.90
     - 1.65
   * - ``divider_ratio_fall``
     - 0.58006 to 0.58123
     - 0.58064
     - 0.58064
     - 0.58064
     - 0.58064
     - 0.58064
     - 0.58064
   * - ``divider_ratio_rise``
     - 0.56932 to 0.57046
     - 0.56989
     - 0.56989
     - 0.56989
     - 0.56989
     - 0.56989
     - 0.56989

The figures of ``comparator``, ``startup``, ``bias_loop``, ``divider`` and ``droop`` come from
``make crossings`` on commit 4148f69. The release filter of ew_hold was changed after that run
(see below), so ``monitor`` and ``hold``, the only testbenches here that contain ew_hold, were run
again with the same command on the commit that adds this version of the record.

The block currents from the block testbenches show nothing out of line at any crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10

   * - Block current (testbench), uA
     - ss 1.98 V 0 C
     - ff 1.62 V 70 C
     - ss 1.62 V 0 C low R
     - ff 1.98 V 70 C high R
     - sf 1.8 V 27 C
     - fs 1.8 V 27 C
   * - ew_bias (``startup``)
     - 0.61
     - 0.65
     - 0.69
     - 0.58
     - 0.62
     - 0.62
   * - ew_divider (``divider``)
     - 1.71
     - 1.30
     - 1.64
     - 1.40
     - 1.50
     - 1.50
   * - ew_core (``comparator``)
     - 2.17
     - 2.34
     - 2.44
     - 2.18
     - 2.22
     - 2.22
   * - ew_stage2 (``comparator``)
     - 0.21
     - 0.22
     - 0.23
     - 0.20
     - 0.21
     - 0.21
   * - ew_hold (``hold``)
     - 0.54
     - 0.50
     - 0.42
     - 0.66
     - 0.45
     - 0.50

Quiescent current at ff, 1.98 V, 70 C, high-resistance passives
---------------------------------------------------------------

The first run of the crossings read 8.94 uA in the monitor testbench at ``ff_1v98_70c_rhigh``,
against 4.50 uA at tt and 5.98 uA at ff_hot. The monitor was not drawing more in its quiescent
state. The current was averaged from 50 to 60 us, and at this crossing the reset release of ew_hold
fell inside that window. POR_N is released later there (16.4 us against 12.8 us at ff_hot), because
every delay in ew_hold charges from the unit current, and the high-resistance bias resistors make it
about a quarter smaller. The search then ended at 48.5 us, and the release filter's ramp followed.

With each block on its own supply meter (a probe deck that is not kept), ew_hold drew 5.09 uA over
the window and 0.68 uA once RESET_N was high. While the ramp of the release filter passed through
the Schmitt trigger of ew_hold_ramp, the feedback device XMNC, at minimum length, conducted from VDD
for about 1 us with an 88 uA peak and 46.8 pC in all.

The window now opens 3 us after the first release that follows CAL_DONE, and the feedback devices
XMNC and XMPC are 1 um long. The excess supply charge over the 4 us after CAL_DONE at this crossing
fell from 49.7 to 19.3 pC in the monitor testbench, and the quiescent current reads 4.53 uA, the
same as at tt. The release comes 1.8 us after CAL_DONE here and 1.5 us at tt.
