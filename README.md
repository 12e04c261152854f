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

RESULTS_TABLE

## Set-up

The benches need ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), the
`signoff` command, Python 3.11 and GNU make. Two commands set up the Python
environment and run every bench at the typical corner:

```
make venv
make
```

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
| `rtl/` | `test_control.sv`, the mode decoder |
| `benches/` | ngspice decks, one per bench of `signoff/lna.toml` |
| `frontend/` | Python measurements that the benches call |
| `tests/` | pytest tests of the measurements and of the coil model |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design notes |
