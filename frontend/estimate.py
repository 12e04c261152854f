"""Gain estimate from the two detector readings, held against S21 from the two-port."""

import os

import numpy as np
import skrf

from frontend.signals import smooth
from frontend.spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

TONE_HZ = 2.45e9
PORT_OHMS = 50.0
THRESHOLD_V = 0.9
TONE_DETECT_V = 0.01
WINDOW_S = 50e-9
HOLD_S = 300e-9
TOLERANCE = 0.01
FULL_AMPLITUDE_V = 0.4
LOW_AMPLITUDE_V = 0.1265
RIPPLE_SPAN_S = 10 / TONE_HZ

# Design constants at tt, from the benches that CI runs there
# LAW_EXPONENT is law_exponent of the detector_law bench at tt, the secant between
# reading B at -5.5 and -2.5 dBm. OFFSET_DB is the mean k_db of this bench's 8
# mismatch seeds at tt, k_db being S21 minus (20 / LAW_EXPONENT) log10 of the ratio
# of the two readings, each less the no-tone reading, so that the seeds' offsets
# do not enter it. It holds the unit counts, C_N, the 25 ohm port, the tone
# frequency and the tap's loading of RFOUT. Both come from
# signoff sim signoff/lna.toml detector_law estimate --corner tt --samples 8
# on commit b916f24, the same runs as signoff run makes at tt; the 8 seeds give
# k_db of 11.56 to 11.62 dB.
LAW_EXPONENT = 1.956
OFFSET_DB = 11.58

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


def settled(time, reading, start, stop, name, band=None, hold=HOLD_S):
    """Mean over the last 50 ns of a reading, which must match the 50 ns before it.

    The band is 1% of the reading unless given, since the no-tone reading sits
    near zero and is judged against reading A instead.
    """
    if stop - start < hold - WINDOW_S:
        raise SpiceDataError(f"{name} is held {1e9 * (stop - start):.0f} ns, too short to judge")
    last = (time >= stop - WINDOW_S) & (time < stop)
    before = (time >= stop - 2 * WINDOW_S) & (time < stop - WINDOW_S)
    if last.sum() < 10 or before.sum() < 10:
        raise SpiceDataError(f"{name} has too few samples in its windows")
    value = reading[last].mean()
    drift = value - reading[before].mean()
    if band is None:
        band = TOLERANCE * abs(value)
    if abs(drift) > band:
        raise SpiceDataError(f"{name} still drifts: {drift * 1e3:.3g} mV over 50 ns at {value * 1e3:.4g} mV")
    return value


def settle_time(time, reading, start, stop, final, band):
    """Time from start until the ripple-averaged reading stays within band of final."""
    smoothed_time, smoothed = smooth(time, reading, RIPPLE_SPAN_S)
    keep = (smoothed_time >= start) & (smoothed_time < stop)
    span_time, span = smoothed_time[keep], smoothed[keep]
    if len(span) < 2:
        raise SpiceDataError("a reading's hold holds no samples")
    outside = np.nonzero(np.abs(span - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] + 1 >= len(span):
        raise SpiceDataError("a reading leaves its band at the end of its hold")
    return float(span_time[outside[-1] + 1] - start)


def edges(table):
    """Edges of the five holds, and the reading V(DET) - V(DETREF).

    TEST rises, the tone comes on at full level, steps to the low level, EN
    falls, and the tone steps back to full level. The tone's level is read
    from the envelope that scales the carrier.
    """
    time = column(table, "time")
    test = column(table, "v(test)")
    enable = column(table, "v(en)")
    level = column(table, "v(level)")
    reading = column(table, "v(det)") - column(table, "v(detref)")

    middle = (FULL_AMPLITUDE_V + LOW_AMPLITUDE_V) / 2
    test_rise = _rising(time, test, THRESHOLD_V)
    if np.any(level[time <= test_rise] > TONE_DETECT_V):
        raise SpiceDataError("the tone is on before TEST rises")
    tone_start = _rising(time, level, TONE_DETECT_V, test_rise)
    low_start = _falling(time, level, middle, _rising(time, level, middle, tone_start))
    enable_fall = _falling(time, enable, THRESHOLD_V, low_start)
    full_again = _rising(time, level, middle, enable_fall)
    if np.any(enable[(time > test_rise) & (time < enable_fall)] < THRESHOLD_V):
        raise SpiceDataError("EN is low before reading B")
    if np.any(test[time > test_rise] < THRESHOLD_V):
        raise SpiceDataError("TEST falls during the readings")
    if np.any(level[(time > low_start) & (time < full_again)] > middle):
        raise SpiceDataError("the tone leaves the low level between its steps")
    return time, reading, (test_rise, tone_start, low_start, enable_fall, full_again, time[-1])


def holds(table):
    """Each reading held to the end of its hold, and the time it took to settle.

    Returns a dict of the offset and readings A and B at full and low level,
    in volts, and their settling times in seconds. Readings at full level
    settle to 1% of their own value, and the offset to 1% of reading A. The
    low readings settle to 1% of their rise over the offset, because the
    offset is a large share of them and is taken off before they are used.
    """
    time, reading, (test_rise, tone_start, low_start, enable_fall, full_again, stop) = edges(table)
    va = settled(time, reading, tone_start, low_start, "reading A")
    vb = settled(time, reading, full_again, stop, "reading B")
    offset = settled(time, reading, test_rise, tone_start, "offset", band=TOLERANCE * abs(va))
    va_low = settled(time, reading, low_start, enable_fall, "reading A at the low level",
                     band=TOLERANCE * abs(reading_rise(time, reading, low_start, enable_fall, offset)))
    vb_low = settled(time, reading, enable_fall, full_again, "reading B at the low level",
                     band=TOLERANCE * abs(reading_rise(time, reading, enable_fall, full_again, offset)))

    spans = {
        "offset": (test_rise, tone_start, offset, TOLERANCE * abs(va)),
        "a": (tone_start, low_start, va, TOLERANCE * abs(va)),
        "a_low": (low_start, enable_fall, va_low, TOLERANCE * abs(va_low - offset)),
        "b_low": (enable_fall, full_again, vb_low, TOLERANCE * abs(vb_low - offset)),
        "b": (full_again, stop, vb, TOLERANCE * abs(vb)),
    }
    held = {"offset": offset, "va": va, "vb": vb, "va_low": va_low, "vb_low": vb_low}
    for name, (start, end, final, band) in spans.items():
        held[f"settle_{name}"] = settle_time(time, reading, start, end, final, band)
    return held


def reading_rise(time, reading, start, stop, offset):
    """Last window's mean of a reading less the offset, which sets a low reading's band."""
    last = (time >= stop - WINDOW_S) & (time < stop)
    if not last.any():
        raise SpiceDataError("a low reading has no samples in its last window")
    return reading[last].mean() - offset


def readings(table):
    """Offset, reading A and reading B at full level, each V(DET) - V(DETREF) in volts."""
    held = holds(table)
    return held["offset"], held["va"], held["vb"]


def offset_free_db(va, vb, offset):
    """Tester's estimate with the no-tone reading taken off both readings."""
    return estimate_db(va - offset, vb - offset)


def figures(folder):
    """Every figure of the bench as (name, value) pairs, in the order printed, from the tables in folder.

    Each pair comes as soon as it is known, so readings that can give no
    estimate still leave the readings and S21 ahead of the failure.
    """

    def ports(prefix):
        return [read_table(os.path.join(folder, f"{prefix}_port{port}.txt")) for port in (1, 2)]

    gain = s21_db(*ports("estimate"))
    gain_test = s21_db(*ports("estimate_test"))
    held = holds(read_table(os.path.join(folder, "estimate_tran.txt")))
    offset, va, vb = held["offset"], held["va"], held["vb"]

    # the locked row's figures: two readings at full level
    yield "va_mv", va * 1e3
    yield "vb_mv", vb * 1e3
    yield "offset_mv", offset * 1e3
    yield "s21_db", gain
    estimate = estimate_db(va, vb)
    yield "estimate_db", estimate
    yield "k_db", gain - estimate_db(va - offset, vb - offset, offset_db=0.0)
    yield "error_db", abs(estimate - gain) + OXIDE_DB

    # S21 with the paths of reading A on
    yield "s21_test_db", gain_test

    # Offset-free estimates at full level and 10 dB lower, where the offset
    # would be a large share of the readings. The error carries the oxide term,
    # as error_db does, and compression_db is positive when the full level
    # reads lower.
    offset_free = offset_free_db(va, vb, offset)
    low = offset_free_db(held["va_low"], held["vb_low"], offset)
    yield "estimate_offset_free_db", offset_free
    yield "offset_free_error_db", abs(offset_free - gain) + OXIDE_DB
    yield "va_low_mv", held["va_low"] * 1e3
    yield "vb_low_mv", held["vb_low"] * 1e3
    yield "estimate_low_db", low
    yield "compression_db", low - offset_free

    names = ("offset", "a", "a_low", "b_low", "b")
    for name in names:
        yield f"settle_{name}_ns", 1e9 * held[f"settle_{name}"]
    yield "settle_ns", 1e9 * max(held[f"settle_{name}"] for name in names)


def main():
    for name, value in figures(run_dir()):
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
