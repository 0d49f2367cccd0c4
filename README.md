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
`spice/`. The calibration logic is `rtl/ew_cal.sv`. In simulation it runs in Icarus Verilog inside
ngspice through d_cosim, and it reaches the analog blocks through sky130_fd_sc_hd buffers powered
from VDD.

## Results

The table below is from the CI run of commit 23c5482 (`.ci/run` on a clean clone with an empty
HOME and the shared lock beside it, 8 cores, while a model record ran on four of them). `make test`
took 1248 s there. The CI run of commit a6a6cce, which added the datasheet, its plots and one shared
helper, gave the same table with the machine to itself, and `make test` took 1117 s. `signoff run` ended SIGNOFF PASS on both configurations. In `signoff/eupnea.toml` all
47 rows were met and the three planted faults were caught: the divider's crossed gates by
`divider_ratio_fall`, the falling tap one unit high by `model_trip_fall` (1.5221 V at ss_cold), and
the search that keeps a bit when CMP is low by `logic_bench` (12 failed checks). In
`signoff/ew_core.toml` the drawn core passed DRC, LVS, extraction and its row, and LVS caught its
layout fault. The rows are copied from `spec/table.md` of that run, without its Least and Greatest
columns. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the figures for a user of the
IP, with minimum, typical and maximum values from the same run.

ew_core, the preamplifier with its trim DAC, is the only drawn block. Every testbench that contains
it simulated the netlist that Magic extracted from its layout, and the other blocks from their
schematics, which is what the Netlist column says. The model rows compare the Verilog-A model with
the whole monitor on the extracted core, the logic rows run the RTL in Icarus, and the flow rows
time the routed logic. The Status column is signoff's own, and it says "on the schematic" for every
row that simulates transistors, because the blocks other than ew_core are schematics.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Falling trip after calibration | at least 1.53, at most 1.57 | 1.5508 | V | ff_hot | ew_core extracted | met on the schematic |
| Falling trip after calibration, every mismatch sample, slow corner at 0 C | at least 1.525, at most 1.575 | 1.5465 | V | ss_cold sample 5 | ew_core extracted | met on the schematic |
| Rising trip less falling trip | at least 0.02, at most 0.04 | 0.034149 | V | ss_cold | ew_core extracted | met on the schematic |
| Worst reset level over supply, from 1.1 V to the rising trip on a 10 us ramp from 0 V and until calibration finishes | at most 0.1 | 0.0014595 |  | ff_hot | ew_core extracted | met on the schematic |
| Reset asserted after the supply crosses 50 mV below the falling trip, falling at 0.1 V/us from 1.8 V | at most 2 | -0.097735 | us | ss_cold | ew_core extracted | met on the schematic |
| Clock cycles from the logic leaving reset to calibration done, on the 10 us ramp | at most 40 | 33 | cycles | tt | ew_core extracted | met on the schematic |
| Calibrated code against the code from a static sweep of the same circuit | at most 1 | 0 | LSB | tt | ew_core extracted | met on the schematic |
| Quiescent supply current after calibration | at most 20 | 4.5029 | uA | tt | ew_core extracted | met on the schematic |
| Falling trip after calibration, stretch | at least 1.54, at most 1.56 | 1.5508 | V | ff_hot | ew_core extracted | met on the schematic (stretch) |
| Quiescent supply current, stretch | at most 8 | 4.5029 | uA | tt | ew_core extracted | met on the schematic (stretch) |
| Whole monitor at the typical corner: falling trip after calibration | at least 1.53, at most 1.57 | 1.5505 | V | tt | ew_core extracted | met on the schematic |
| Reset edges over the monitor sequence: release after calibration, assert on the slow fall, release on the slow rise, assert on the droop | at least 4, at most 4 | 4 | edges | tt | ew_core extracted | met on the schematic |
| Supply at which the bias current is within 10% of its settled value, on ramps from 0 V | at most 1.45 | 1.2106 | V | ss_cold ramp_us=10 | schematic | met on the schematic |
| Peak loop gain of the self-biased current loop over frequency | at most -3 | -9.0648 | dB | ff_hot | schematic | met |
| Model falling trip against the transistors at the same corner | at most 5 | 0.035651 | mV | ff_hot | model, and ew_core extracted | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | RTL and model | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | RTL | met |
| Worst setup or hold slack of the routed logic at the slow corner, 5% derate | at least 0 | 1.0108 | ns | tt | routed logic | met |
| Worst setup or hold slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.1961 | ns | tt | routed logic | met |
| Routing and antenna violations of the routed logic | at most 0 | 0 | violations | tt | routed logic | met |
| First release after a calibration between the trips, against the rising trip of the same run (R1) | at least -2 | 0.029281 | mV | ss_cold | ew_core extracted | met on the schematic |
| Worst reset level from 1.1 V until the first release, supply held between the trips (R1) | at most 0.1 | 0.0013386 |  | ff_hot | ew_core extracted | met on the schematic |
| Falling tap over the supply, 54 of 93 units (R2) | at least 0.58006, at most 0.58123 | 0.58064 |  | ss_cold | schematic | met on the schematic |
| Rising tap over the supply, 53 of 93 units (R2) | at least 0.56932, at most 0.57046 | 0.56989 |  | ff_hot | schematic | met on the schematic |
| Calibrated code against a static sweep of the same sample (R3) | at most 1 | 1 | LSB | ss_cold sample 4 | ew_core extracted | met on the schematic |
| Mean falling trip after calibration over the mismatch samples, within 1 mV of 1.55 V | at least 1.549, at most 1.551 | 1.5498 | V | ss_cold, mean of 30 samples | ew_core extracted | met on the schematic |
| Calibrated code at least one step from either end of the range (R5) | at least 1 | 9 | LSB | ss_cold sample 4 | ew_core extracted | met on the schematic |
| CMP changes once over the static sweep of every mismatch sample, so the trim bits weigh in order | at most 1 | 1 |  | ss_cold sample 1 | ew_core extracted | met on the schematic |
| CMP changes once over the static sweep, so the trim bits weigh in order (R4) | at most 1 | 1 |  | tt | ew_core extracted | met on the schematic |
| Comparator decision from a code change with a one-step residual, ahead of the 3 us sampling edge (R3) | at most 2.5 | 1.2653 | us | ss_cold | ew_core extracted | met on the schematic |
| Half the trim range at the input, above 4 sigma of the input offset plus its systematic part (R5) | at least 9 | 13.078 | mV | ss_cold | ew_core extracted | met on the schematic |
| Comparator decision from a code change with a one-step residual at 1.3 V, below the lowest falling POR_N threshold, so the logic never runs with a comparator that cannot decide (S1) | at most 2.5 | 1.3756 | us | ss_cold vdd=1.3 | ew_core extracted | met on the schematic |
| Supply at which POR_N releases on a slow rise: above 1.2 V, below the comparator's working range | at least 1.2, at most 1.45 | 1.3968 | V | ss_cold | schematic | met on the schematic |
| Supply at which POR_N asserts on a slow fall | at least 1.2, at most 1.45 | 1.3728 | V | ss_cold | schematic | met on the schematic |
| Code after a supply dip to 1.1 V during the search, against a static sweep | at most 1 | 0 | LSB | tt | ew_core extracted | met on the schematic |
| Worst reset level from 1.1 V until the last calibration ends, with a dip during the search | at most 0.1 | 0.0015083 |  | ff_hot | ew_core extracted | met on the schematic |
| Code of the first calibration of a slow power-up, no reference below 1.2 V, against a static sweep | at most 1 | 0 | LSB | tt | ew_core extracted | met on the schematic |
| Code after recovering from a sag to 1.1 V, against a static sweep | at most 1 | 0 | LSB | tt | ew_core extracted | met on the schematic |
| Worst reset level below 1.5 V from 1.1 V up, slow power-up and a sag, no reference below 1.2 V | at most 0.1 | 0.00057772 |  | ff_hot | ew_core extracted | met on the schematic |
| POR_N held low while the supply lies between 1.0 and 1.2 V | at most 0.1 | 1.6355e-05 |  | ff_hot | ew_core extracted | met on the schematic |
| Unit current back within 10% of its value within 10 us of the supply passing 1.45 V on its way back, worst of ten droops to 0.2-1.0 V (P2) | at most 10 | 1.853 | us | ss_cold | schematic | met on the schematic |
| RESET_N low within 1 us of the supply falling through 1.55 V, on a droop to 0.5 V after calibration (P1) | at most 1 | 0.31552 | us | tt | ew_core extracted | met on the schematic |
| Worst reset level from 1.1 V down until the new calibration ends, droop to 0.5 V (P1) | at most 0.1 | 0.0014531 |  | ff_hot | ew_core extracted | met on the schematic |
| Code of the new calibration after a droop to 0.5 V against the first calibration's (P1) | at most 1 | 0 | LSB | tt | ew_core extracted | met on the schematic |
| First release after the droop to 0.5 V, against the rising trip (P1) | at least -2 | 39.917 | mV | ss_cold | ew_core extracted | met on the schematic |
| Falling trip of the Verilog-A model after its calibration, held to the falling trip's limits (C1) | at least 1.53, at most 1.57 | 1.5509 | V | ff_hot | model | met on the schematic |
| Rising trip less falling trip of the Verilog-A model, held to the hysteresis limits (C1) | at least 0.02, at most 0.04 | 0.032409 | V | ss_cold | model | met on the schematic |
| CMP changes once over a static sweep of the model's 32 codes (C3) | at least 1, at most 1 | 1 |  | tt | model | met on the schematic |
| No change from low to high over the model's static sweep, so a rising code drives CMP low (C3) | at most 0 | 0 |  | tt | model | met on the schematic |

The 30 mismatch samples of that run trimmed to codes 9 to 20. Their input-referred offset is read
from a slow fall at three codes: 01111, which adds no correction, 10000, the code that the logic
resets to, and the calibrated code. The same 30 seeds with the schematic core (`signoff sim
signoff/eupnea.toml mismatch --corner ss_cold --samples 30 --schematic` on commit 2de5b08, whose
circuits are those of 23c5482) give a spread close to the extracted one, so the drawn core keeps its mismatch. The seeds draw different values for the two
netlists, so the samples do not match one to one.

| Input offset, mV | Extracted: mean | Extracted: standard deviation | Extracted: range | Schematic: mean | Schematic: standard deviation |
|---|---|---|---|---|---|
| At 01111, no correction (`offset_before_mv`) | -1.19 | 2.63 | -4.74 to 5.74 | -0.84 | 2.32 |
| At 10000 (`offset_reset_code_mv`) | -0.39 | 2.72 | -3.83 to 6.72 | -0.10 | 2.21 |
| After trim (`offset_after_mv`) | -0.14 | 0.81 | -2.06 to 1.65 | 0.13 | 0.76 |

The drawn core alone (`signoff/ew_core.toml`) is clean in both DRC decks and matches its schematic
in LVS. Half its trim range at the input is 13.2 mV at ss_cold against a limit of 9 mV, and its
layout fault (the input pair's lower drain straps exchanged) is caught by LVS.

Runs outside CI are recorded in `doc/crossings.rst` (every block's shortest testbench at six
crossings of process, supply, temperature and passives), `doc/records.rst` (a reference that
arrives after the search has begun) and the datasheet (the model's 1,000-sample calibration and
fall-rate sweep, the trip's drift between 0 and 70 C, and the comparator's noise).

## Drawn blocks

Every analog block is drawn on the kit's layers by a short klayout.db script in `layout/`, on the
shared primitives of `layout/kit.py` (a MOSFET strip, a straight res_high_po unit and a
cap_mim_m3_1). Each script reads its device sizes from the block's netlist, the devices are joined
by straight segments listed net by net, and the ports are labelled on metal at the cell's edge.
Each block has its own configuration of kind analog, `signoff/ew_BLOCK.toml`, with DRC in both
decks, LVS, extraction and one row on the block alone, and in `signoff/eupnea.toml` every testbench
simulates the extracted netlists of all five. The top level keeps its estimated wire loads between
the blocks.

| Block | Size, um | What the drawing keeps | Own row |
|---|---|---|---|
| ew_core | 62.2 by 54.7 | Input pair ABBA over BAAB in a closed tap ring, with end dummies; folding sources interdigitated in one n-well row between dummies; all 64 NMOS units in one array with a ring of dummies, the DAC diodes at its centre and bits 4, 3 and 2 about them; CAL more than 2 um from the pair; FTAP and FREF side by side | half the trim range at the input |
| ew_divider | 153.1 by 48.5 | 93 units of w=1 l=38.6 in one row, mirrored about its middle so that the 54 lower and 39 upper units share one centroid, a dummy at each end, both taps beside the mux | falling tap ratio |
| ew_stage2 | 9.7 by 6.8 | a short input wire | input threshold |
| ew_bias | 221.1 by 79.1 | the loop, start-up and cascode parts as cells of their own; ratio units in one well strip with end dummies; long resistor units as straight stripes joined at alternate ends with a dummy stripe at each side | start-up supply, loop gain |
| ew_hold | 212.3 by 34.7 | replica and source stacks of the supply detector side by side; the resistor string as straight stripes with a dummy stripe at each side; each MIM in its own area | POR_N release |

`tests/test_layout_core.py` computes the core's matched groups' centroids and end balance from the
script's placement, and each other block's test checks the drawn sizes against its netlist.
`layout/render.py` made the pictures from the GDS.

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
