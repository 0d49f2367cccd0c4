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

The six analog blocks are hand-written SPICE subcircuits on the kit's devices, one file each in
`spice/`, and each is drawn. The calibration logic is `rtl/ew_cal.sv`. In simulation it runs in Icarus Verilog inside
ngspice through d_cosim, and it reaches the analog blocks through sky130_fd_sc_hd buffers powered
from VDD.

## Results

The table below is from the CI run of commit 33e8377 (`.ci/run` on a clean clone with an empty
HOME and the shared lock beside it, 8 cores, with no other simulation running). `make test` took
1362 s, against 1107 s in the CI run of 1b6058a, before the divider, stage 2, the bias and the hold
block were drawn. `signoff run` ended
SIGNOFF PASS on all six configurations. In `signoff/eupnea.toml` all 54 rows and both stretch rows
were met, and the three planted faults were caught: the divider's crossed gates by
`divider_ratio_fall` (0.5702 at ss_cold), the falling tap one unit high by `model_trip_fall`
(1.5221 V at ss_cold), and the search that keeps a bit when CMP is low by `logic_bench` (12 failed
checks). The rows are copied from `spec/table.md` of that run, without its Least and Greatest
columns. The CI run of commit a1c949f, which adds one netlist reader for the drawing scripts (the
drawn cells are unchanged, shape for shape), this README and the fault patches' line numbers, gave
the same table, SIGNOFF PASS on all six configurations and every fault caught, and `make test` took
1379 s.

Every analog block is drawn, and every testbench simulated the netlists that Magic extracted from
the layouts, which is what the Netlist column says. The model rows compare the Verilog-A model with
the whole monitor, the logic rows run the RTL in Icarus, and the flow rows time the routed logic.
The Status column is signoff's own. It says "on the schematic" for every testbench that also holds
kit standard cells (the logic's buffers, or a testbench's load), because those are simulated from
the kit's SPICE netlists.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Falling trip after calibration | at least 1.53, at most 1.57 | 1.5508 | V | ff_hot | every block extracted | met on the schematic |
| Falling trip after calibration, every mismatch sample, slow corner at 0 C | at least 1.525, at most 1.575 | 1.548 | V | ss_cold sample 9 | every block extracted | met on the schematic |
| Rising trip less falling trip | at least 0.02, at most 0.04 | 0.034803 | V | ss_cold | every block extracted | met on the schematic |
| Worst reset level over supply, from 1.1 V to the rising trip on a 10 us ramp from 0 V and until calibration finishes | at most 0.1 | 0.013083 |  | ff_hot | every block extracted | met on the schematic |
| Reset asserted after the supply crosses 50 mV below the falling trip, falling at 0.1 V/us from 1.8 V | at most 2 | 0.020979 | us | ss_cold | every block extracted | met on the schematic |
| Clock cycles from the logic leaving reset to calibration done, on the 10 us ramp | at most 40 | 33 | cycles | tt | every block extracted | met on the schematic |
| Calibrated code against the code from a static sweep of the same circuit | at most 1 | 0 | LSB | tt | every block extracted | met on the schematic |
| Quiescent supply current after calibration | at most 20 | 4.5004 | uA | tt | every block extracted | met on the schematic |
| Falling trip after calibration, stretch | at least 1.54, at most 1.56 | 1.5508 | V | ff_hot | every block extracted | met on the schematic (stretch) |
| Quiescent supply current, stretch | at most 8 | 4.5004 | uA | tt | every block extracted | met on the schematic (stretch) |
| Whole monitor at the typical corner: falling trip after calibration | at least 1.53, at most 1.57 | 1.5505 | V | tt | every block extracted | met on the schematic |
| Reset edges over the monitor sequence: release after calibration, assert on the slow fall, release on the slow rise, assert on the droop | at least 4, at most 4 | 4 | edges | tt | every block extracted | met on the schematic |
| Supply at which the bias current is within 10% of its settled value, on ramps from 0 V | at most 1.45 | 1.3151 | V | ss_cold ramp_us=10 | ew_bias extracted | met |
| Peak loop gain of the self-biased current loop over frequency | at most -3 | -9.0648 | dB | ff_hot | ew_bias parts extracted | met |
| Model falling trip against the transistors at the same corner | at most 5 | 0.11661 | mV | ff_hot | model, and every block extracted | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | RTL and model | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | RTL | met |
| Worst setup or hold slack of the routed logic at the slow corner, 5% derate | at least 0 | 1.0108 | ns | tt | routed logic | met |
| Worst setup or hold slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.1961 | ns | tt | routed logic | met |
| Routing and antenna violations of the routed logic | at most 0 | 0 | violations | tt | routed logic | met |
| First release after a calibration between the trips, against the rising trip of the same run (R1) | at least -2 | -0.0085054 | mV | ss_cold | every block extracted | met on the schematic |
| Worst reset level from 1.1 V until the first release, supply held between the trips (R1) | at most 0.1 | 0.012228 |  | ff_hot | every block extracted | met on the schematic |
| Falling tap over the supply, 54 of 93 units (R2) | at least 0.58006, at most 0.58123 | 0.58064 |  | ss_cold | ew_divider extracted | met on the schematic |
| Rising tap over the supply, 53 of 93 units (R2) | at least 0.56932, at most 0.57046 | 0.56989 |  | ff_hot | ew_divider extracted | met on the schematic |
| Calibrated code against a static sweep of the same sample (R3) | at most 1 | 1 | LSB | ss_cold sample 1 | every block extracted | met on the schematic |
| Mean falling trip after calibration over the mismatch samples, within 1 mV of 1.55 V | at least 1.549, at most 1.551 | 1.5498 | V | ss_cold, mean of 30 samples | every block extracted | met on the schematic |
| Calibrated code at least one step from either end of the range (R5) | at least 1 | 8 | LSB | ss_cold sample 25 | every block extracted | met on the schematic |
| CMP changes exactly once over the static sweep of every mismatch sample, so the trim bits weigh in order (E1) | at least 1, at most 1 | 1 |  | ss_cold sample 1 | every block extracted | met on the schematic |
| CMP high at code 0 of the static sweep of every mismatch sample, so the trim runs the right way (E1) | at least 1 | 1 |  | ss_cold sample 1 | every block extracted | met on the schematic |
| CMP low at code 31 of the static sweep of every mismatch sample, so the trim runs the right way (E1) | at most 0 | 0 |  | ss_cold sample 1 | every block extracted | met on the schematic |
| CMP changes exactly once over the static sweep, so the trim bits weigh in order (R4, E1) | at least 1, at most 1 | 1 |  | tt | every block extracted | met on the schematic |
| CMP high at code 0 of the static sweep, so a rising code drives CMP low (R4, E1) | at least 1 | 1 |  | tt | every block extracted | met on the schematic |
| CMP low at code 31 of the static sweep, so a rising code drives CMP low (R4, E1) | at most 0 | 0 |  | tt | every block extracted | met on the schematic |
| Comparator decision from a code change with a one-step residual, ahead of the 3 us sampling edge (R3) | at most 2.5 | 1.2541 | us | ss_cold | ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Half the trim range at the input, above 4 sigma of the input offset plus its systematic part (R5) | at least 9 | 13.078 | mV | ss_cold | ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Comparator decision from a code change with a one-step residual at 1.3 V, below the lowest falling POR_N threshold, so the logic never runs with a comparator that cannot decide (S1) | at most 2.5 | 1.356 | us | ss_cold vdd=1.3 | ew_bias, ew_core, ew_stage2 extracted | met on the schematic |
| Supply at which POR_N releases on a slow rise: above 1.2 V, below the comparator's working range | at least 1.2, at most 1.45 | 1.3963 | V | ss_cold | ew_bias, ew_divider, ew_hold extracted | met on the schematic |
| Supply at which POR_N asserts on a slow fall | at least 1.2, at most 1.45 | 1.3737 | V | ss_cold | ew_bias, ew_divider, ew_hold extracted | met on the schematic |
| Code after a supply dip to 1.1 V during the search, against a static sweep | at most 1 | 0 | LSB | tt | every block extracted | met on the schematic |
| Worst reset level from 1.1 V until the last calibration ends, with a dip during the search | at most 0.1 | 0.013083 |  | ff_hot | every block extracted | met on the schematic |
| Code of the first calibration of a slow power-up, no reference below 1.2 V, against a static sweep | at most 1 | 0 | LSB | tt | every block extracted | met on the schematic |
| Code after recovering from a sag to 1.1 V, against a static sweep | at most 1 | 0 | LSB | tt | every block extracted | met on the schematic |
| Worst reset level below 1.5 V from 1.1 V up, slow power-up and a sag, no reference below 1.2 V | at most 0.1 | 0.0052439 |  | ff_hot | every block extracted | met on the schematic |
| POR_N held low while the supply lies between 1.0 and 1.2 V | at most 0.1 | 0.0042754 |  | ff_hot | every block extracted | met on the schematic |
| Unit current back within 10% of its value within 10 us of the supply passing 1.45 V on its way back, worst of ten droops to 0.2-1.0 V (P2) | at most 10 | 4.7087 | us | ss_cold | ew_bias extracted | met |
| RESET_N low within 1 us of the supply falling through 1.55 V, on a droop to 0.5 V after calibration (P1) | at most 1 | 0.43515 | us | tt | every block extracted | met on the schematic |
| Worst reset level from 1.1 V down until the new calibration ends, droop to 0.5 V (P1) | at most 0.1 | 0.013093 |  | ff_hot | every block extracted | met on the schematic |
| Code of the new calibration after a droop to 0.5 V against the first calibration's (P1) | at most 1 | 0 | LSB | tt | every block extracted | met on the schematic |
| First release after the droop to 0.5 V, against the rising trip (P1) | at least -2 | 39.948 | mV | ss_cold | every block extracted | met on the schematic |
| Supply at which RESET_N falls on the 0.1 V/us droop from 1.8 V: not above the falling trip's upper limit, not below the supply 2 us after 1.50 V (E2) | at least 1.3, at most 1.57 | 1.5182 | V | ff_hot | every block extracted | met on the schematic |
| Falling trip of the Verilog-A model after its calibration, held to the falling trip's limits (C1) | at least 1.53, at most 1.57 | 1.5509 | V | ff_hot | model | met on the schematic |
| Rising trip less falling trip of the Verilog-A model, held to the hysteresis limits (C1) | at least 0.02, at most 0.04 | 0.032388 | V | ss_cold | model | met on the schematic |
| Calibrated code of the Verilog-A model against the transistors' code at the same corner (E4) | at most 1 | 0 | LSB | tt | model, and every block extracted | met on the schematic |
| Offset of the Verilog-A model against the core's static offset through the tap at codes 0, 8, 24 and 31, in code steps at the input (E4) | at most 1 | 0.084542 | LSB | ff_hot | model, and every block extracted | met on the schematic |
| Model self-check: CMP changes once over a static sweep of the model's 32 codes (C3) | at least 1, at most 1 | 1 |  | tt | model | met on the schematic |
| Model self-check: no change from low to high over the model's static sweep (C3) | at most 0 | 0 |  | tt | model | met on the schematic |

The drawn bias lines slowed two figures that are still well inside their limits. The bias restarts
within 4.71 us of the supply passing 1.45 V after a droop at ss_cold, against 1.85 us with the
schematic bias, and the bias starts up by 1.315 V on the 10 us ramp against 1.211 V (see
`doc/failures.rst`). The extracted hold block puts about 27 fF on CMP, and reset now asserts
0.02 us after the supply crosses 50 mV below the trip at ss_cold, where it asserted 0.10 us ahead of
that crossing in the CI run of 23c5482.

The 30 mismatch samples of that run trimmed to codes 11 to 23. Their input-referred offset is read
from a slow fall at three codes: 01111, the code below the middle of the range, 10000, the code
that the logic resets to, and the calibrated code. With the divider's larger units and the mended
core, the standard deviation of the trimmed trip fell from 1.4 to 0.9 mV. The seeds draw different values for different netlists, so
the samples of the two runs do not match one to one.

| Over 30 samples at ss_cold | Every block extracted (33e8377) | Core extracted only (23c5482) |
|---|---|---|
| Input offset at 01111 (`offset_before_mv`), mean and sd, mV | -1.54, 2.32 | -1.19, 2.63 |
| Input offset at 10000 (`offset_reset_code_mv`), mean and sd, mV | -0.80, 2.30 | -0.39, 2.72 |
| Input offset after trim (`offset_after_mv`), mean and sd, mV | -0.12, 0.51 | -0.14, 0.81 |
| Trimmed falling trip, V | 1.5480 to 1.5516 | 1.5465 to 1.5529 |
| Trimmed falling trip, mean and sd | 1.5498 V, 0.9 mV | 1.5498 V, 1.4 mV |

Each drawn block's own configuration is clean in both DRC decks, matches its schematic in LVS and
meets its row at the three corners of that run:

| Configuration | Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| `signoff/ew_core.toml` | half the trim range at the input, mV | 14.54 | 13.20 | 16.48 | at least 9 |
| `signoff/ew_divider.toml` | falling tap ratio | 0.58064 | 0.58064 | 0.58064 | 0.58006 to 0.58123 |
| `signoff/ew_stage2.toml` | input threshold, V | 0.614 | 0.661 | 0.556 | 0.4 to 1.1 |
| `signoff/ew_bias.toml` | start-up supply on a 10 us ramp, V | 1.159 | 1.315 | 1.078 | at most 1.45 |
| `signoff/ew_bias.toml` | start-up supply on a 1 ms ramp, V | 1.095 | 1.132 | 1.041 | at most 1.45 |
| `signoff/ew_bias.toml` | peak loop gain, dB | -9.21 | -9.26 | -9.06 | at most -3 |
| `signoff/ew_hold.toml` | POR_N release, V | 1.383 | 1.396 | 1.364 | 1.2 to 1.45 |

LVS caught both layout faults: the core's input pair with its lower drain straps exchanged, and the
divider's rising tap taken from the wrong unit.

Runs outside CI are recorded in `doc/crossings.rst` (every block's shortest testbench at six
crossings of process, supply, temperature and passives, run before the blocks other than the core
were drawn), `doc/records.rst` (a reference that arrives after the search has begun, the divider's
ratio spread and the mended core's offset spread) and the datasheet (the model's 1,000-sample
calibration and fall-rate sweep, the trip's drift between 0 and 70 C, and the comparator's noise).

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
| `spice/` | One subcircuit a block, `ew_core.spice` joining the preamplifier and trim DAC, `ew_monitor.spice` at the top, and the two scripts that type out the divider and the DAC |
| `rtl/` | The calibration logic |
| `bench/` | ngspice testbenches, and in `bench/cosim/` the d_cosim wrappers of the logic |
| `eupnea/` | Python measurements that the testbenches call after each run |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | The configurations of the monitor and of each drawn block, the locked limits and the list of open items |
| `layout/` | One drawing script a block, the kit's layer helpers and primitives, and the renderer of the pictures |
| `model/` | The Verilog-A model of the analog part of the monitor, and the subcircuit that puts it and the logic in place of the analog blocks |
| `flow/` | The OpenROAD flow script of the logic, its configuration, constraints and report reader |
| `doc/` | The datasheet and its plots, the design review tables, the design failures, the crossings and the records |
