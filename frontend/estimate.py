"""Gain estimate from the two detector readings, held against S21 from the two-port."""

import os

import numpy as np
import skrf

from frontend.spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

TONE_HZ = 2.45e9
PORT_OHMS = 50.0
THRESHOLD_V = 0.9
TONE_DETECT_V = 0.01
WINDOW_S = 50e-9
SHORTEST_READING_S = 2 * WINDOW_S
DRIFT_FRACTION = 0.01
DRIFT_FLOOR_V = 50e-6

# Design constants at tt
# LAW_EXPONENT is law_exponent from benches/detector_law.sp at tt (reading B at -10.5 and
# -9.5 dBm, centre reading 12.3 mV). OFFSET_DB is k_db of this bench at tt without mismatch
# (signoff sim signoff/lna.toml estimate --corner tt --samples 0), which holds the unit
# counts, C_N, the 25 ohm port, the tone frequency and the tap's loading of RFOUT.
LAW_EXPONENT = 1.882
OFFSET_DB = 12.47

# C_N's oxide thickness spread, which the kit's corners hold fixed
OXIDE_DB = 0.31


def estimate_db(va, vb, offset_db=OFFSET_DB, law_exponent=LAW_EXPONENT):
    """Tester's gain estimate from reading A (through the LNA) and reading B (reference path)."""
    if va <= 0 or vb <= 0:
        raise SpiceDataError(f"readings must be positive: A {va * 1e3:.4g} mV, B {vb * 1e3:.4g} mV")
    return offset_db + (20.0 / law_exponent) * np.log10(va / vb)


def s21_db(port1, port2):
    """S21 at the tone frequency from the two AC runs, port 1 then port 2 driven with 1 V."""
    frequency = column(port1, "frequency")
    if not np.array_equal(frequency, column(port2, "frequency")):
        raise SpiceDataError("the two AC runs have different frequencies")
    v1_drive1 = column(port1, "v(port1)")
    v2_drive1 = column(port1, "v(port2)")
    v1_drive2 = column(port2, "v(port1)")
    v2_drive2 = column(port2, "v(port2)")
    if not all(np.iscomplexobj(vector) for vector in (v1_drive1, v2_drive1, v1_drive2, v2_drive2)):
        raise SpiceDataError("port voltages must be complex")

    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_drive1 - 1
    s[:, 1, 0] = 2 * v2_drive1
    s[:, 0, 1] = 2 * v1_drive2
    s[:, 1, 1] = 2 * v2_drive2 - 1
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_OHMS)

    index = int(np.argmin(np.abs(frequency - TONE_HZ)))
    if abs(frequency[index] - TONE_HZ) > 1e6:
        raise SpiceDataError(f"no AC point at {TONE_HZ / 1e9} GHz")
    return float(network.s_db[index, 1, 0])


def _rising(time, signal, threshold, start=0.0):
    crossed = (time > start) & (signal > threshold)
    if not crossed.any():
        raise SpiceDataError(f"no rising edge through {threshold} V after {start * 1e9:.0f} ns")
    return time[np.argmax(crossed)]


def _falling(time, signal, threshold, start=0.0):
    crossed = (time > start) & (signal < threshold)
    if not crossed.any():
        raise SpiceDataError(f"no falling edge through {threshold} V after {start * 1e9:.0f} ns")
    return time[np.argmax(crossed)]


def settled(time, reading, start, stop, name):
    """Mean over the last 50 ns of a reading, which must match the 50 ns before it."""
    if stop - start < SHORTEST_READING_S:
        raise SpiceDataError(f"{name} is held {1e9 * (stop - start):.0f} ns, too short to judge")
    last = (time >= stop - WINDOW_S) & (time < stop)
    before = (time >= stop - 2 * WINDOW_S) & (time < stop - WINDOW_S)
    if last.sum() < 10 or before.sum() < 10:
        raise SpiceDataError(f"{name} has too few samples in its windows")
    value = reading[last].mean()
    drift = value - reading[before].mean()
    if abs(drift) > max(DRIFT_FRACTION * abs(value), DRIFT_FLOOR_V):
        raise SpiceDataError(f"{name} still drifts: {drift * 1e3:.3g} mV over 50 ns at {value * 1e3:.4g} mV")
    return value


def readings(table):
    """Offset, reading A and reading B, each V(DET) - V(DETREF) in volts."""
    time = column(table, "time")
    test = column(table, "v(test)")
    enable = column(table, "v(en)")
    tone = column(table, "v(tone)")
    reading = column(table, "v(det)") - column(table, "v(detref)")

    test_rise = _rising(time, test, THRESHOLD_V)
    tone_start = _rising(time, np.abs(tone), TONE_DETECT_V, test_rise)
    enable_fall = _falling(time, enable, THRESHOLD_V, tone_start)
    if np.any(enable[(time > test_rise) & (time < tone_start)] < THRESHOLD_V):
        raise SpiceDataError("EN is low during the offset reading")
    if np.any(test[time > test_rise] < THRESHOLD_V):
        raise SpiceDataError("TEST falls during the readings")

    offset = settled(time, reading, test_rise, tone_start, "offset")
    va = settled(time, reading, tone_start, enable_fall, "reading A")
    vb = settled(time, reading, enable_fall, time[-1], "reading B")
    return offset, va, vb


def main():
    folder = run_dir()
    port1 = read_table(os.path.join(folder, "estimate_port1.txt"))
    port2 = read_table(os.path.join(folder, "estimate_port2.txt"))
    offset, va, vb = readings(read_table(os.path.join(folder, "estimate_tran.txt")))

    gain = s21_db(port1, port2)
    estimate = estimate_db(va, vb)
    report("va_mv", va * 1e3)
    report("vb_mv", vb * 1e3)
    report("offset_mv", offset * 1e3)
    report("s21_db", gain)
    report("estimate_db", estimate)
    report("k_db", gain - estimate_db(va, vb, offset_db=0.0))
    report("error_db", abs(estimate - gain) + OXIDE_DB)


if __name__ == "__main__":
    main_guard(main)
