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

The table below is from the CI run of commit 023b372 (`.ci/run` on a clean clone with an empty
HOME, 8 cores). `make test` took 662 s and `signoff run` ended SIGNOFF OPEN, with 31 of 37 items
passed. The six rows that are not measured belong to parts not built yet (the Verilog-A model, the
logic testbench and the logic flow), and they are listed in `signoff/pending` with the rest of the
open work. Every figure is from the schematic, with estimated wire loads and no layout. The rows
are copied from `spec/table.md` of that run, without its Least and Greatest columns.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Falling trip after calibration | at least 1.53, at most 1.57 | 1.548 | V | ss_cold | met on the schematic |
| Falling trip after calibration, every mismatch sample, slow corner at 0 C | at least 1.525, at most 1.575 | 1.5452 | V | ss_cold sample 20 | met on the schematic |
| Rising trip less falling trip | at least 0.02, at most 0.04 | 0.033833 | V | ss_cold | met on the schematic |
| Worst reset level over supply, from 1.1 V to the rising trip on a 10 us ramp from 0 V and until calibration finishes | at most 0.1 | 0.001463 |  | ff_hot | met on the schematic |
| Reset asserted after the supply crosses 50 mV below the falling trip, falling at 0.1 V/us from 1.8 V | at most 2 | -0.21812 | us | ss_cold | met on the schematic |
| Clock cycles from the logic leaving reset to calibration done, on the 10 us ramp | at most 40 | 33 | cycles | tt | met on the schematic |
| Calibrated code against the code from a static sweep of the same circuit | at most 1 | 0 | LSB | tt | met on the schematic |
| Quiescent supply current after calibration | at most 20 | 4.4908 | uA | tt | met on the schematic |
| Falling trip after calibration, stretch | at least 1.54, at most 1.56 | 1.548 | V | ss_cold | met on the schematic (stretch) |
| Quiescent supply current, stretch | at most 8 | 4.4908 | uA | tt | met on the schematic (stretch) |
| Whole monitor at the typical corner: falling trip after calibration | at least 1.53, at most 1.57 | 1.5481 | V | tt | met on the schematic |
| Reset edges over the monitor sequence: release after calibration, assert on the slow fall, release on the slow rise, assert on the droop | at least 4, at most 4 | 4 | edges | tt | met on the schematic |
| Supply at which the bias current is within 10% of its settled value, on ramps from 0 V | at most 1.45 | 1.2151 | V | ss_cold ramp_us=10 | met on the schematic |
| Peak loop gain of the self-biased current loop over frequency | at most -3 | -9.0648 | dB | ff_hot | met |
| Model falling trip against the transistors at the same corner | at most 5 |  | mV |  | not measured |
| Failed checks of the self-checking logic bench | at most 0 |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  | not measured |
| Worst setup or hold slack of the routed logic at the slow corner, 5% derate | at least 0 |  | ns |  | not measured |
| Worst setup or hold slack of the routed logic at the fast corner, 5% derate | at least 0 |  | ns |  | not measured |
| Routing and antenna violations of the routed logic | at most 0 |  | violations |  | not measured |
| First release after a calibration between the trips, against the rising trip of the same run (R1) | at least -2 | -0.048447 | mV | ss_cold | met on the schematic |
| Worst reset level from 1.1 V until the first release, supply held between the trips (R1) | at most 0.1 | 0.0013826 |  | ff_hot | met on the schematic |
| Falling tap over the supply, 54 of 93 units (R2) | at least 0.58006, at most 0.58123 | 0.58064 |  | ss_cold | met on the schematic |
| Rising tap over the supply, 53 of 93 units (R2) | at least 0.56932, at most 0.57046 | 0.56989 |  | ff_hot | met on the schematic |
| Calibrated code against a static sweep of the same sample (R3) | at most 1 | 1 | LSB | ss_cold sample 8 | met on the schematic |
| Calibrated code at least one step from either end of the range (R5) | at least 1 | 9 | LSB | ss_cold sample 16 | met on the schematic |
| CMP changes once over the static sweep of every mismatch sample, so the trim bits weigh in order | at most 1 | 1 |  | ss_cold sample 1 | met on the schematic |
| CMP changes once over the static sweep, so the trim bits weigh in order (R4) | at most 1 | 1 |  | tt | met on the schematic |
| Comparator decision from a code change with a one-step residual, ahead of the 3 us sampling edge (R3) | at most 2.5 | 1.0276 | us | ss_cold | met on the schematic |
| Half the trim range at the input, above 4 sigma of the input offset plus its systematic part (R5) | at least 9 | 12.7 | mV | ss_cold | met on the schematic |
| Comparator decision from a code change with a one-step residual at 1.3 V, below the lowest falling POR_N threshold, so the logic never runs with a comparator that cannot decide (S1) | at most 2.5 | 0.93857 | us | ss_cold vdd=1.3 | met on the schematic |
| Supply at which POR_N releases on a slow rise: above 1.2 V, below the comparator's working range | at least 1.2, at most 1.45 | 1.397 | V | ss_cold | met on the schematic |
| Supply at which POR_N asserts on a slow fall | at least 1.2, at most 1.45 | 1.3729 | V | ss_cold | met on the schematic |
| Code after a supply dip to 1.1 V during the search, against a static sweep | at most 1 | 0 | LSB | tt | met on the schematic |
| Worst reset level from 1.1 V until the last calibration ends, with a dip during the search | at most 0.1 | 0.001463 |  | ff_hot | met on the schematic |
| Code of the first calibration of a slow power-up, no reference below 1.2 V, against a static sweep | at most 1 | 0 | LSB | tt | met on the schematic |
| Code after recovering from a sag to 1.1 V, against a static sweep | at most 1 | 0 | LSB | tt | met on the schematic |
| Worst reset level below 1.5 V from 1.1 V up, slow power-up and a sag, no reference below 1.2 V | at most 0.1 | 0.00076104 |  | ff_hot | met on the schematic |
| POR_N held low while the supply lies between 1.0 and 1.2 V | at most 0.1 | 1.6357e-05 |  | ff_hot | met on the schematic |

## Running it

| Command | What it does |
|---|---|
| `make` | Compiles the logic and its testbench wrappers for d_cosim into `build/` |
| `make sim` | Runs the monitor testbench at the typical corner and prints its figures |
| `make test` | Runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs make, Python and pip from the distribution where they are missing and the Python
packages, checks that every tool is present, and calls `make test`.

## Tools

The project needs ngspice 45 with d_cosim and the Icarus bridge (`ivlng`), Icarus Verilog, Python 3
with NumPy and pytest, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command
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
| `signoff/` | The configuration, the locked limits and the list of open items |
| `doc/` | The design review table and the design failures |
