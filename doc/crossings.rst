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
``bias_loop``, ``divider`` and ``droop`` at every crossing, each testbench's six crossings side by
side. The crossings are ``[[corner]]`` entries of ``bench/crossings.toml``, which includes the
project's configuration, so the cells, testbenches and rows are those that CI runs, and every
analog block is simulated as extracted from its layout. Each testbench is run with ``signoff sim
bench/crossings.toml BENCH --corner`` and the six crossings, and its log goes to
``build/crossings/BENCH.log``. The target fails when any run misses a row or stops. The file lives
outside ``signoff/`` because CI runs every configuration there. Rows that the specification states
at the typical corner alone (quiescent current and ``function_tt``) are judged too, and we read
them as information.

Results
-------

The figures below come from ``make crossings`` on commit 3fc246f, with all five analog blocks drawn
and extracted, the hold block redrawn with its quiet nets shielded, and the core, divider and bias
drawings of that commit. It took 21 minutes on 8 cores. Every row is met at every crossing. Where a
testbench runs at more than one point, the worst is given: the comparator's decision time at the
crossing's supply and at 1.3 V, the bias start-up on the 10 us and 1 ms ramps, and the bias restart
over the ten droops. The calibrated code was 16 and the search took 33 clock cycles at every
crossing.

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
     - 1.5503
     - 1.5506
     - 1.5505
     - 1.5504
     - 1.5504
     - 1.5504
   * - ``hysteresis`` (monitor), mV
     - 20 to 40
     - 34.0
     - 33.6
     - 33.3
     - 34.3
     - 33.6
     - 34.0
   * - ``reset_hold`` (monitor)
     - at most 0.1
     - 0.0052
     - 0.0022
     - 0.0040
     - 0.0011
     - 0.0047
     - 0.0047
   * - ``reset_delay`` (monitor), us
     - at most 2
     - -0.05
     - -0.09
     - -0.13
     - -0.00
     - -0.05
     - -0.08
   * - ``droop_reset_supply`` (monitor), V
     - 1.30 to 1.57
     - 1.5048
     - 1.5093
     - 1.5132
     - 1.5007
     - 1.5057
     - 1.5085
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
     - 4.68
     - 4.51
     - 4.85
     - 4.54
     - 4.49
     - 4.53
   * - ``comparator_decide``, us
     - at most 2.5
     - 1.253
     - 1.079
     - 0.960
     - 1.419
     - 1.175
     - 1.157
   * - ``comparator_decide_low`` at 1.3 V, us
     - at most 2.5
     - 1.206
     - 1.106
     - 1.040
     - 1.247
     - 1.126
     - 1.193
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
     - 1.409
     - 1.348
     - 1.422
     - 1.336
     - 1.426
     - 1.344
   * - ``por_fall`` (hold), V
     - 1.2 to 1.45
     - 1.383
     - 1.319
     - 1.398
     - 1.305
     - 1.399
     - 1.317
   * - ``por_rises`` (hold), edges
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``por_falls_rising`` (hold), edges
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``bias_start`` (startup), V
     - at most 1.45
     - 1.248
     - 1.139
     - 1.221
     - 1.301
     - 1.158
     - 1.160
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
     - 1.82
     - 1.65
     - 4.21
     - 1.78
     - 3.15
     - 1.79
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

The tightest margins are the POR_N release at sf, 1.8 V, 27 C (1.426 V against 1.45 V) and at
ss, 1.62 V, 0 C with low-resistance passives (1.422 V). The drawn hold block releases about 1 mV
later there than the schematic did in the first run of the crossings (1.425 and 1.421 V on commit
4148f69). The bias start-up on the 10 us ramp reads 1.301 V at ff, 1.98 V, 70 C with
high-resistance passives, against 1.249 V with the schematic bias, because the drawn bias lines are
slower to charge. The restart after a droop to 0.8 V takes up to 4.2 us at ss, 1.62 V, 0 C with
low-resistance passives, against 10 us allowed.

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
     - 1.69
     - 1.31
     - 1.62
     - 1.42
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

The window then opened 3 us after the first release that follows CAL_DONE (2 us since the hold
block was drawn), and the feedback devices XMNC and XMPC became 1 um long. The excess supply charge
over the 4 us after CAL_DONE at this crossing fell from 49.7 to 19.3 pC in the monitor testbench,
and the quiescent current read 4.53 uA, the same as at tt. The release came 1.8 us after CAL_DONE
here and 1.5 us at tt. In the run of commit 3fc246f above it reads 4.54 uA.
