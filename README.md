# lubra-front: 2.45 GHz current-reused LNA with a DC gain test

lubra-front is the receive front end of a low-power 2.45 GHz radio on SKY130.
A common-gate nfet_01v8 (M1) takes the 50 ohm input at its source, and a
common-source nfet_01v8 (M2) stacked on top of it reuses the same drain
current. Both devices are biased between their zero-temperature-coefficient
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

Every figure below is from the first cut's schematic and comes from one whole
run, `signoff run signoff/lna.toml -j 8`, made on 2026-12-23 on the circuits
of commit f3099d4. The circuits have changed since (matched output, drawn and
extracted core leaves), and no whole run of the current circuits has passed
yet. The figures of the current circuits are in doc/design-notes.rst, each
with the run that made it, and the rows that now miss are in
`signoff/pending`. The estimate rows are the
worst of 8 fixed mismatch seeds at each corner.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| S21 at 2.45 GHz (dB) | at least 9 | 14.17 | 10.81 | 14.25 | 16.14 | met |
| Worst S11, 2.40 to 2.50 GHz (dB) | at most -8 | -13.2 | -18.8 | -15.4 | -10.0 | met |
| Least mu, 0.1 to 10 GHz | at least 1 | 1.055 | 1.079 | 1.048 | 1.048 | met |
| Worst noise figure, 2.40 to 2.50 GHz (dB) | at most 5.0 | 2.83 | 4.45 | 2.57 | 1.98 | met |
| Gain change, -20 to 120 C (dB) | at most 2.5 | 2.30 | | | | met |
| Supply current change, -20 to 120 C (%) | at most 15 | 10.9 | | | | met |
| Power, test mode off (mW) | at most 11.5 | 7.84 | | | | met |
| Gain estimate error (dB) | at most 1.5 | 0.56 | 2.19 | 1.35 | 0.52 | missed at slow_hot |
| Transient gain (dB) | at least 9 | 14.14 | 10.79 | 14.14 | 16.12 | met |
| Slowest reading settling (ns) | at most 200 | 117 | 164 | 153 | 118 | met |
| Start-up (ns) | at most 1000 | 11 | 11 | 34 | 10 | met |
| OTA phase margin (deg) | at least 45 | 75.2 | 76.0 | 77.0 | 74.9 | met |
| M1 ZTC margin (mV) | at least 0 | 34.1 | | | | met |
| M2 ZTC margin (mV) | at least 0 | 36.6 | | | | met |
| IIP3 (dBm), stretch | at least -10 | -13.3 | | | | missed |
| Noise figure (dB), stretch | at most 4.0 | 2.83 | | | | met |

The estimate misses its limit at slow_hot in two of eight seeds, where the LNA
sits 2.2 dB under the detector's centre level and the readings are only 2.4 to
8.3 mV. The behavioural model, the mode decoder's own bench and flow, and the
drawn core are not built yet. Each open item is listed with its reason in
`signoff/pending`.

![Gain and supply current over temperature at tt](doc/gain_temperature.png)

![Detector readings through the modes at tt](doc/readings.png)

## Tester procedure

The tester holds VREF at 1.20 V, terminates RFIN and RFOUT in 50 ohm and
applies a 2.45 GHz tone of -10 dBm available from 50 ohm on TONE.

1. Raise TEST with EN high (reading A), wait 200 ns and read V_A = V(DET) - V(DETREF).
2. Drop EN (reading B), wait 200 ns and read V_B.
3. Compute S21 = K + (20/p) log10(V_A/V_B) with K = 13.49 dB and p = 1.931.

K and p are design constants taken at tt from the detector_law bench and the
8 seeds of the estimate bench, the runs that `signoff run` makes there (see
`frontend/estimate.py`), so the tester never needs to know the corner. They
were taken on the four extracted leaves.

## Set-up

The benches need ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), the
`signoff` command, Python 3.11 and GNU make. Two commands set up the Python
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
`signoff/` that CI never runs, and writes `doc/crossings.rst`. `make cap-term` runs the
estimate bench at tt with the resistors low and the capacitors high, which set
against the tt_low crossing gives the estimate's capacitor-corner term.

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
| `benches/` | ngspice decks, one per bench of `signoff/lna.toml` |
| `frontend/` | Python measurements that the benches call |
| `tests/` | pytest tests of the measurements and of the coil model |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design notes |
