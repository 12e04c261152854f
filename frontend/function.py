"""Figures of the whole-circuit function bench: transient gain, start-up and reading settling."""

import math
import os

import numpy as np

from .signals import settle_time, tone_phasor, window_mean
from .spicedata import column, main_guard, read_table, report, run_dir

FREQUENCY = 2.45e9
RF_AVAILABLE_V = 0.010
RIPPLE_SPAN = 10 / FREQUENCY
FINAL_SPAN = 50e-9

# mode schedule of benches/function.sp, in seconds
SCHEDULE = {
    "t_normal": 100e-9,
    "t_rf": 1.2e-6,
    "t_a1": 1.5e-6,
    "t_b1": 2.5e-6,
    "t_a2": 3.5e-6,
    "t_off1": 4.5e-6,
    "t_b0": 4.8e-6,
    "t_off2": 5.8e-6,
    "t_a0": 6.1e-6,
    "t_stop": 7.1e-6,
}
GAIN_WINDOW = (1.3e-6, 1.5e-6)

# each reading: the edge that starts it and the end of its hold
READINGS = {
    "a1": ("t_a1", "t_b1"),
    "b1": ("t_b1", "t_a2"),
    "a2": ("t_a2", "t_off1"),
    "b0": ("t_b0", "t_off2"),
    "a0": ("t_a0", "t_stop"),
}

# DC levels of VG1 and DIN in each mode, from the last 50 ns of a hold
MODE_ENDS = {"normal": "t_a1", "a": "t_b1", "b": "t_a2", "off": "t_b0"}


def transient_gain_db(time, rfout, start, stop, available=RF_AVAILABLE_V, frequency=FREQUENCY):
    amplitude = abs(tone_phasor(time, rfout, frequency, start, stop))
    return 20 * math.log10(amplitude / available)


def reading_figures(time, reading, schedule=SCHEDULE):
    figures = {}
    for name, (edge, end) in READINGS.items():
        start, stop = schedule[edge], schedule[end]
        figures[f"reading_{name}_mv"] = 1e3 * window_mean(time, reading, stop - FINAL_SPAN, stop)
        figures[f"settle_{name}_ns"] = 1e9 * settle_time(
            time, reading, start, stop, final_span=FINAL_SPAN, ripple_span=RIPPLE_SPAN
        )
    figures["settle_ns"] = max(figures[f"settle_{name}_ns"] for name in READINGS)
    return figures


def figures_from_table(table, path="function.txt"):
    time = column(table, "time", path)
    figures = {
        "gain_db": transient_gain_db(time, column(table, "v(rfout)", path), *GAIN_WINDOW),
        "startup_ns": 1e9 * settle_time(
            time, column(table, "idd", path), SCHEDULE["t_normal"], SCHEDULE["t_rf"],
            final_span=FINAL_SPAN, ripple_span=RIPPLE_SPAN,
        ),
    }
    figures.update(reading_figures(time, column(table, "reading", path)))
    for node, label in (("v(xdut.vg1)", "vg1"), ("v(xdut.din)", "din")):
        values = column(table, node, path)
        for mode, end in MODE_ENDS.items():
            stop = SCHEDULE[end]
            figures[f"{label}_{mode}_v"] = window_mean(time, values, stop - FINAL_SPAN, stop)
    return figures


def main():
    path = os.path.join(run_dir(), "function.txt")
    figures = figures_from_table(read_table(path), path)
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
