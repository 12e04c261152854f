"""Detector law exponent, centre reading and bias of the detector-law bench."""

import math
import os

import numpy as np

from frontend.estimate import THRESHOLD_V, TOLERANCE, TONE_DETECT_V, WINDOW_S, _rising, settle_time, settled
from frontend.signals import tone_phasor, window_mean
from frontend.spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

TONE_HZ = 2.45e9
DETECTOR = "xdut.xdetector"
HOLD_S = 350e-9


def level_reading(table, path):
    """Tone amplitude at the pin, no-tone DC levels, and the held reading of one record."""
    time = column(table, "time", path)
    reading = column(table, "v(det)", path) - column(table, "v(detref)", path)
    tone = column(table, "v(tone)", path)
    test_rise = _rising(time, column(table, "v(test)", path), THRESHOLD_V)
    tone_start = _rising(time, np.abs(tone), TONE_DETECT_V, test_rise)
    stop = time[-1]

    value = settled(time, reading, tone_start, stop, f"reading of {path}", hold=HOLD_S)
    offset = settled(time, reading, test_rise, tone_start, f"offset of {path}", band=TOLERANCE * abs(value),
                     hold=HOLD_S)
    quiet = {name: window_mean(time, column(table, name, path), tone_start - WINDOW_S, tone_start)
             for name in table if name != "time"}
    quiet["idd_off"] = window_mean(time, column(table, "idd", path), test_rise - 18e-9, test_rise - 2e-9)
    return {
        "tone": abs(tone_phasor(time, tone, TONE_HZ, stop - 100e-9, stop)),
        "reading": value,
        "offset": offset,
        "settle": settle_time(time, reading, tone_start, stop, value, TOLERANCE * abs(value)),
        "quiet": quiet,
    }


def law_figures(low, high):
    """Secant exponent between the two levels, from their measured tone amplitudes."""
    low, high = sorted((low, high), key=lambda level: level["tone"])
    if low["reading"] <= 0 or high["reading"] <= 0:
        raise SpiceDataError(f"readings must be positive: {low['reading']:.4g} V and {high['reading']:.4g} V")
    level_ratio = high["tone"] / low["tone"]
    if not 1.2 < level_ratio < 1.8:
        raise SpiceDataError(f"the two tones are {20 * math.log10(level_ratio):.2f} dB apart, not about 3 dB")

    def quiet(name):
        return column(low["quiet"], name, "the no-tone levels")

    load = quiet("load_ohms")
    if not load > 0:
        raise SpiceDataError(f"the load copy reads {load:.4g} ohm")
    supply = quiet(f"v({DETECTOR}.supply)")
    return {
        "law_exponent": math.log(high["reading"] / low["reading"]) / math.log(level_ratio),
        "centre_mv": 1e3 * math.sqrt(low["reading"] * high["reading"]),
        "low_mv": 1e3 * low["reading"],
        "high_mv": 1e3 * high["reading"],
        "offset_mv": 1e3 * low["offset"],
        "level_step_db": 20 * math.log10(level_ratio),
        "preamp_ua": 1e6 * (supply - quiet(f"v({DETECTOR}.pout)")) / load,
        "test_mode_ua": 1e6 * (quiet("idd") - quiet("idd_off")),
        "pout_v": quiet(f"v({DETECTOR}.pout)"),
        "sink_v": quiet(f"v({DETECTOR}.sense)"),
        "din_v": quiet("v(xdut.din)"),
        "vdb_v": quiet("v(xdut.vdb)"),
        "settle_ns": 1e9 * max(low["settle"], high["settle"]),
    }


def main():
    records = {}
    for level in ("low", "high"):
        path = os.path.join(run_dir(), f"law_{level}.txt")
        records[level] = level_reading(read_table(path), path)
    for name, value in law_figures(records["low"], records["high"]).items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
