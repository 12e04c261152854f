# lubra-front: 2.45 GHz current-reused LNA with a DC gain test

lubra-front is the receive front end of a low-power 2.45 GHz radio on SKY130.
A common-gate nfet_01v8 (M1) takes the 50 ohm input at its source, and a
common-source nfet_01v8 (M2) stacked on top of it reuses the same drain
current and drives the 50 ohm output through an L-match from a 175 ohm drain. Both devices are biased between their zero-temperature-coefficient
points for drain current and for transconductance, so the gain and the supply
current hold from -20 to 120 C without a trim. A test mode lets a production
tester read the gain with a DC voltmeter: a tone on its own pin is sent either
through the LNA or through a reference divider into an envelope detector, and
the ratio of the two readings gives S21 from design constants alone.

```
            TONE ----------------+------------------------+
                                 |                        |
                          [A: C_A, switch]        [B: divider, switch]
                                 |                        |
RFIN --+-----------------[ lna_core ]----+-- RFOUT        |
                            |      |     |                |
                           VG1    VG2 [T: switch, C_T]    |
                            |      |     |                |
                    [ ztc_bias ] [ replica_mirror ]  DIN -+--[ envelope_detector ]--> DET, DETREF
                      ^ VREF   \______ VDB (bypassed) __/
TEST, EN --> [ test_control ] --> core, detector and path enables
```

## Results

Every figure below comes from one whole run, `.ci/run` on a clean clone of
commit 2d8bfdf beside a copy of shared/ with an empty HOME (2026-12-24),
which ran `signoff run` on each configuration in `signoff/`. That run took
15.6 minutes on 8 cores and 100.3 CPU minutes (user 99.7 and system 0.6, from
`time`), against CI's 120 CPU minutes. It failed only because signoff/pending
still listed gain_estimate, which the run met; the next commit removed that
row, and the clean-clone run on the commit that carries this README is the
one CI judges. In
that run the four drawn leaves (rf_pair, bias_ota, injector_caps,
envelope_detector) are simulated from their extracted netlists with
capacitance, and the routed decoder's kit cells, replica_mirror, the coils and
the rest of each top-level subcircuit from their schematics, so each figure is
marked "extracted leaves". signoff itself labels these rows "on the
schematic", because not every subcircuit has a layout. The estimate rows are
the worst of 8 fixed mismatch seeds at each corner. The datasheet is
`doc/datasheet.rst`, the model's records are in `doc/model_records.rst` and
the crossings outside CI are in `doc/crossings.rst`.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz (dB) | at least 9 | 15.49 | 11.80 | 16.23 | 17.29 | extracted leaves | met |
| Worst S11, 2.40 to 2.50 GHz (dB) | at most -8 | -11.73 | -14.75 | -12.52 | -8.25 | extracted leaves | met |
| Worst S22, 2.40 to 2.50 GHz (dB), project row | at most -10 | -18.00 | -13.08 | -14.72 | -12.73 | extracted leaves | met |
| Least mu, 0.1 to 10 GHz | at least 1 | 1.019 | 1.022 | 1.018 | 1.017 | extracted leaves | met |
| Worst noise figure, 2.40 to 2.50 GHz (dB) | at most 5.0 | 2.79 | 4.40 | 2.61 | 1.90 | extracted leaves | met |
| Gain change, -20 to 120 C (dB) | at most 2.5 | 2.32 |  |  |  | extracted leaves | met |
| Supply current change, -20 to 120 C (%) | at most 15 | 13.4 |  |  |  | extracted leaves | met |
| Power, test mode off (mW) | at most 11.5 | 9.98 |  |  |  | extracted leaves | met |
| Gain estimate error (dB) | at most 1.5 | 0.89 | 0.99 | 1.00 | 0.83 | extracted leaves | met |
| Transient gain (dB) | at least 9 | 15.25 | 11.56 | 15.96 | 17.02 | extracted leaves | met |
| Slowest reading settling (ns) | at most 200 | 107.5 | 129.5 | 138.3 | 105.3 | extracted leaves | met |
| Reading A entered from off (ns) | at most 200 | 105.7 | 102.6 | 137.9 | 103.8 | extracted leaves | met |
| Reading B entered from off (ns) | at most 200 | 70.2 | 109.6 | 83.0 | 105.3 | extracted leaves | met |
| Start-up after a 100 ns supply ramp (ns) | at most 1000 | 31.8 | 31.9 | 63.2 | 31.8 | extracted leaves | met |
| OTA phase margin (deg) | at least 45 | 65.7 | 66.9 | 67.7 | 65.1 | extracted leaves | met |
| M1 ZTC margin (mV) | at least 0 | 69.4 |  |  |  | extracted leaves | met |
| M2 ZTC margin (mV) | at least 0 | 24.6 |  |  |  | extracted leaves | met |
| Model against transistor S21 (dB) | at most 0.5 at tt | 0.054 | 0.084 | 0.044 | 0.037 | model and extracted leaves | met (corners other than tt: stretch) |
| Decoder testbench failures | 0 | 0 | | | | RTL and Yosys netlist | met |
| Decoder unknown outputs after power-up | 0 | 0 | | | | RTL and Yosys netlist | met |
| Decoder flow violations | 0 | 0 | | | | routed decoder | met |
| Decoder slack at the slow and fast corners (ns) | at least 0 | 0.94 and 0.53 | | | | routed decoder | met |
| IIP3 (dBm), stretch | at least -10 | -5.2 |  |  |  | extracted leaves | met |
| Noise figure (dB), stretch | at most 4.0 | 2.79 |  |  |  | extracted leaves | met |
| Detector centre reading (mV), stretch | at least 20 | 5.8 | 2.8 | 6.6 | 12.4 | extracted leaves | missed |

The same run signs off each leaf's own configuration (`signoff/rf_pair.toml`,
`bias_ota.toml`, `injector_caps.toml`, `envelope_detector.toml`): zero DRC
errors, an LVS match, capacitance extraction and its own row, all SIGNOFF
PASS. The bias OTA's offset row also holds at 120 C and 1.98 V and at -20 C
and 1.62 V (4.5 to 4.7 mV against 5 mV, after the diode skew was reset for the raised VG1 tap). The planted faults
ladder_digits_swapped (caught by ztc_m1), reading_selects_swapped (caught by
logic_bench), replica_top_tenfold (caught by s21) and dummy_gate_floating
(caught by rf_pair's LVS) are all caught.

The estimate is met at every corner, 0.99 dB worst at slow_hot and 1.00 dB
at slow_cold, with the oxide's 0.31 dB included. The sized test paths moved
the reading ratio's centre to about 11.4 dB of S21, next to slow_hot, so the
detector's offset there now acts on two readings of about the same size.
The gain test is not robust yet: the centre reading at slow_hot is 2.8 mV
against up to 1.3 mV of offset, the crossings were not run on this design
(they missed at the hot crossings before), and the offset-free estimate's
systematic part is 0.54 to 0.59 dB at slow_hot against the plan's 0.5 dB.
Each open item is listed with its reason in `signoff/pending`.

![Gain and supply current over temperature at tt](doc/gain_temperature.png)

![Detector readings through the modes at tt](doc/readings.png)

`make plots` drew the two plots above, and the S-parameter and noise figure
plots of the datasheet, from the records of the same run (commit 2d8bfdf).

![Drawn core leaves](doc/core_layout.png)

## Tester procedure

The tester holds VREF at 1.20 V, terminates RFIN and RFOUT in 50 ohm and
applies a 2.45 GHz tone of -10 dBm available from 50 ohm on TONE.

1. Raise TEST with EN high (reading A), wait 200 ns and read V_A = V(DET) - V(DETREF).
2. Drop EN (reading B), wait 200 ns and read V_B.
3. Compute S21 = K + (20/p) log10(V_A/V_B) with K = 11.41 dB and p = 1.939.

K and p are design constants taken at tt from the detector_law bench and the
8 seeds of the estimate bench, the same runs that `signoff run` makes there,
made with `signoff sim signoff/lna.toml detector_law estimate --corner tt
--samples 8` on commit aa587bf with the four leaves extracted and the test
paths sized (see `frontend/estimate.py`), so the tester never needs to know
the corner. The same tt seeds in the clean-clone run of commit 2d8bfdf read
an estimate error of 0.44 to 0.89 dB, the oxide's 0.31 dB included.

`make substitutions` runs the estimate at tt and slow_hot with one part of the
test mode made ideal at a time, in scratch copies under build/substitutions,
and writes `doc/substitutions.rst` (16 runs, about 33 CPU minutes;
`SUBSTITUTION_JOBS` sets the cores of each run).

## Set-up

The benches need ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), the
`signoff` command, Python 3.11 and GNU make. The mode decoder's benches need
Icarus Verilog 13 and Yosys 0.69 (with read_slang built in), and its flow
needs OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`. Two commands set up the Python
environment and run every bench at the typical corner:

```
make venv
make
```

While designing, run one bench at one corner through the Makefile, which puts
the virtual environment's Python (and so scikit-rf) on the PATH for the
post-scripts:

```
make bench-estimate CORNER=slow_hot
```

A bare `signoff sim signoff/lna.toml estimate --corner slow_hot` works too, but
only after `source .venv/bin/activate`.

`make crossings` runs sparams, noise, stability, function and estimate (8
seeds) at the crossings of `crossings/crossings.toml`, a configuration outside
`signoff/` that CI never runs, and writes `doc/crossings.rst`;
`CROSSING_BENCHES="sparams noise stability"` narrows the benches, and the
generated file names the command that made it. `make cap-term` runs the
estimate bench at tt with the resistors low and the capacitors high, which set
against the tt_low crossing gives the estimate's capacitor-corner term.

`make junctions` writes the netlists of rf_pair and injector_caps that every
configuration simulates: Magic's extraction with each net's junction area
and perimeter set to the diffusion drawn in the GDS (`frontend/junctions.py`,
run with `$PYTHON_EXE`, which needs the klayout module). The bench targets,
`make signoff` and the crossings build them first.

`make logic` runs the decoder's self-checking testbench and its reset test in
Icarus, on the RTL and on a Yosys netlist of kit cells. `make flow` takes the
decoder through the stock OpenROAD flow on sky130hd into `build/flow`, times
it at the kit's slow and fast Liberty corners and generates its SPICE netlist.
`make decoder-netlist` copies that netlist to `circuits/test_control.spice`,
which the whole-circuit benches include and which signoff compares with the
one just built. `make touchstone` writes the typical S-parameters to
`build/touchstone/front_end_tt.s2p`.

`make records` runs the model bench at the corners and over temperature and
supply, and writes `doc/model_records.rst` with its plots.

`make test` is the test command that CI runs: the pytest suite, then
`signoff run` on each configuration in `signoff/`. `signoff` is the project's
sign-off tool and must be on the PATH. Its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list in `signoff/pending`, which CI prints.

## Modes

| TEST | EN | Mode | Core | Detector | Paths on |
|---|---|---|---|---|---|
| 0 | 0 | off | off | off | none |
| 0 | 1 | normal | on | off | none |
| 1 | 1 | reading A | on | on | A (TONE into RFIN) and T (RFOUT into DIN) |
| 1 | 0 | reading B | off | on | B (TONE through the divider into DIN) |

The VREF ladder and VDB stay on in every mode, off included, so a reading
entered from off waits only for the core and the detector.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, `front_end.spice` at the top |
| `layout/` | `core.tcl`, the Magic script that draws the four core leaves into `build/layout`, and the picture script |
| `crossings/` | the configuration of the crossings that CI never runs |
| `rtl/` | `test_control.sv`, the mode decoder |
| `flow/` | the decoder's OpenROAD-flow-scripts configuration, its SDC, the flow script and the slack script |
| `benches/` | ngspice decks, one per bench of `signoff/lna.toml`, and the decoder's two Icarus testbenches |
| `frontend/` | Python measurements that the benches call |
| `tests/` | pytest tests of the measurements and of the coil model |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, model records, design review and design notes |
