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
commit 824509c beside a copy of shared/ with an empty HOME (2026-12-25),
which ran `signoff run` on each configuration in `signoff/` and ended with
SIGNOFF PASS for each and exit status 0. That run took 16.0 minutes on 8
cores and 95.5 CPU minutes (user 94.0 and system 1.5, from `time`), against
CI's 120 CPU minutes. The earlier clean-clone run of commit 37bdd2f, named
below for the runs made beside it, gave the same figures but for the
detector offset row, which then ran at tt alone, in 108.8 CPU minutes on a
machine it shared with crossing and seed runs. In these runs the four
drawn leaves (rf_pair, bias_ota, injector_caps, envelope_detector) are
simulated from their extracted netlists with capacitance, and the routed decoder's kit cells, replica_mirror, the coils and
the rest of each top-level subcircuit from their schematics, so each figure is
marked "extracted leaves". signoff itself labels these rows "on the
schematic", because not every subcircuit has a layout. The estimate rows are
the worst of 8 fixed mismatch seeds at each corner. The datasheet is
`doc/datasheet.rst`, the model's records are in `doc/model_records.rst` and
the crossings outside CI are in `doc/crossings.rst`.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz (dB) | at least 9 | 15.48 | 11.75 | 16.24 | 17.29 | extracted leaves | met |
| Worst S11, 2.40 to 2.50 GHz (dB) | at most -8 | -11.72 | -14.72 | -12.49 | -8.23 | extracted leaves | met |
| Worst S22, 2.40 to 2.50 GHz (dB), project row | at most -10 | -17.56 | -12.28 | -15.03 | -12.81 | extracted leaves | met |
| Least mu, 0.1 to 10 GHz | at least 1 | 1.019 | 1.022 | 1.018 | 1.017 | extracted leaves | met |
| Worst noise figure, 2.40 to 2.50 GHz (dB) | at most 5.0 | 2.79 | 4.40 | 2.60 | 1.90 | extracted leaves | met |
| Gain change, -20 to 120 C (dB) | at most 2.5 | 2.33 |  |  |  | extracted leaves | met |
| Supply current change, -20 to 120 C (%) | at most 15 | 13.4 |  |  |  | extracted leaves | met |
| Power, test mode off (mW) | at most 11.5 | 10.01 |  |  |  | extracted leaves | met |
| Gain estimate error (dB) | at most 1.5 | 0.85 | 1.06 | 0.85 | 0.68 | extracted leaves | met |
| Detector offset, 100 seeds (mV) | -5 to +5 | -2.59 to +2.81 | -2.43 to +2.69 | -2.60 to +2.81 | -2.64 to +2.85 | extracted leaves | met |
| Transient gain (dB) | at least 9 | 15.23 | 11.50 | 15.96 | 17.02 | extracted leaves | met |
| Slowest reading settling (ns) | at most 200 | 106.9 | 143.8 | 118.3 | 98.7 | extracted leaves | met |
| Reading A entered from off (ns) | at most 200 | 104.7 | 142.6 | 103.0 | 98.0 | extracted leaves | met |
| Reading B entered from off (ns) | at most 200 | 100.4 | 134.3 | 106.4 | 98.7 | extracted leaves | met |
| Start-up after a 100 ns supply ramp (ns) | at most 1000 | 31.9 | 32.1 | 63.3 | 31.8 | extracted leaves | met |
| OTA phase margin (deg) | at least 45 | 65.7 | 66.9 | 67.7 | 65.1 | extracted leaves | met |
| M1 ZTC margin (mV) | at least 0 | 69.4 |  |  |  | extracted leaves | met |
| M2 ZTC margin (mV) | at least 0 | 24.6 |  |  |  | extracted leaves | met |
| Model against transistor S21 (dB) | at most 0.5 at tt | 0.048 | 0.090 | 0.040 | 0.031 | model and extracted leaves | met (corners other than tt: stretch) |
| Decoder testbench failures | 0 | 0 | | | | RTL and Yosys netlist | met |
| Decoder unknown outputs after power-up | 0 | 0 | | | | RTL and Yosys netlist | met |
| Decoder flow violations | 0 | 0 | | | | routed decoder | met |
| Decoder slack at the slow and fast corners (ns) | at least 0 | 0.94 and 0.53 | | | | routed decoder | met |
| IIP3 (dBm), stretch | at least -10 | -5.2 |  |  |  | extracted leaves | met |
| Noise figure (dB), stretch | at most 4.0 | 2.79 |  |  |  | extracted leaves | met |
| Detector centre reading (mV), stretch | at least 20 | 8.8 | 4.3 | 10.2 | 18.9 | extracted leaves | missed |

The same run signs off each leaf's own configuration (`signoff/rf_pair.toml`,
`bias_ota.toml`, `injector_caps.toml`, `envelope_detector.toml`): zero DRC
errors, an LVS match, capacitance extraction and its own row, all SIGNOFF
PASS. The bias OTA's offset row also holds at 120 C and 1.98 V and at -20 C
and 1.62 V (4.5 to 4.7 mV against 5 mV, after the diode skew was reset for the raised VG1 tap). The planted faults
ladder_digits_swapped (caught by ztc_m1), reading_selects_swapped (caught by
logic_bench), replica_top_tenfold (caught by s21) and dummy_gate_floating
(caught by rf_pair's LVS) are all caught.

The estimate is met at every corner, 1.06 dB worst at slow_hot, with the
oxide's 0.31 dB included. The detector's no-tone offset over 100 mismatch
seeds at tt reads -2.59 to +2.81 mV (1.03 mV standard deviation), against a
centre reading of 8.8 mV at tt and 4.3 mV at slow_hot. `make seeds` on the
same commit runs the estimate at 11 listed seeds at the four CI corners
(`doc/seeds.rst`). 43 of the 44 cases are met, and seed 39, the widest
offset of the 100 (-2.43 mV at slow_hot), misses at slow_hot with 1.64 dB.
At the 18 crossings of `make crossings` (`doc/crossings.rst`, commit
37bdd2f) every limit is met but the estimate at ff_hot (ff, 120 C, 1.62 V,
passives low), 1.71 dB, and noise figure misses its 4.0 dB stretch aim at
four hot crossings.
The offset-free estimate's systematic part is 0.54 to 0.59 dB at slow_hot
against the plan's 0.5 dB, and the centre reading misses the plan's 20 mV
at every corner. Each open item is listed with its reason in `signoff/pending`.

![Gain and supply current over temperature at tt](doc/gain_temperature.png)

![Detector readings through the modes at tt](doc/readings.png)

`make plots` drew the two plots above, and the S-parameter and noise figure
plots of the datasheet, from the records of the clean-clone run of commit
37bdd2f.

![Drawn core leaves](doc/core_layout.png)

## Tester procedure

The tester holds VREF at 1.20 V, terminates RFIN and RFOUT in 50 ohm and
applies a 2.45 GHz tone of -4 dBm available from 50 ohm on TONE.

1. Raise TEST with EN high (reading A), wait 200 ns and read V_A = V(DET) - V(DETREF).
2. Drop EN (reading B), wait 200 ns and read V_B.
3. Compute S21 = K + (20/p) log10(V_A/V_B) with K = 11.58 dB and p = 1.956.

K and p are design constants taken at tt from the detector_law bench and the
8 seeds of the estimate bench, the same runs that `signoff run` makes there,
made with `signoff sim signoff/lna.toml detector_law estimate --corner tt
--samples 8` on commit b916f24 (see `frontend/estimate.py`), so the tester
never needs to know the corner. K is the seeds' mean of S21 less (20/p)
log10 of the ratio of the two readings, each less the no-tone reading, so
the seeds' own offsets do not enter it. The same tt seeds in the clean-clone
run of commit 37bdd2f read an estimate error of 0.37 to 0.85 dB, the oxide's
0.31 dB included.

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

`make seeds` runs the estimate bench unchanged at the mismatch seeds listed in
`frontend/seeds.py`, the ends of the offset bench's 100 samples, at tt,
slow_hot, slow_cold and fast_cold (`seeds/seeds.toml`, outside CI), and writes
`doc/seeds.rst`. `make seeds-draw` holds its seeded command against the
estimate bench's own samples 1 and 2.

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
| `seeds/` | the configuration of the estimate at listed seeds, which CI never runs |
| `rtl/` | `test_control.sv`, the mode decoder |
| `flow/` | the decoder's OpenROAD-flow-scripts configuration, its SDC, the flow script and the slack script |
| `benches/` | ngspice decks, one per bench of `signoff/lna.toml`, and the decoder's two Icarus testbenches |
| `frontend/` | Python measurements that the benches call |
| `tests/` | pytest tests of the measurements and of the coil model |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, model records, design review and design notes |
