"""Two-tone IIP3 from the linearity bench's output record."""

import math
import os

from .signals import tone_phasor
from .spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

TONES = (2.44e9, 2.46e9)
TONE_DBM = -25.0
LOAD_OHM = 50.0
WINDOW = (20e-9, 70e-9)


def power_dbm(amplitude, load=LOAD_OHM):
    if amplitude <= 0:
        raise SpiceDataError("a tone has no amplitude")
    return 10 * math.log10(amplitude**2 / (2 * load) / 1e-3)


def iip3_figures(time, output, tones=TONES, input_dbm=TONE_DBM, window=WINDOW):
    low, high = tones
    products = (2 * low - high, 2 * high - low)
    fundamental = [power_dbm(abs(tone_phasor(time, output, f, *window))) for f in tones]
    intermod = [power_dbm(abs(tone_phasor(time, output, f, *window))) for f in products]
    # each product is judged against the fundamental beside it, and the worse one kept
    iip3 = min(input_dbm + (fundamental[k] - intermod[k]) / 2 for k in range(2))
    return {"iip3_dbm": iip3, "gain_two_tone_db": fundamental[0] - input_dbm,
            "im3_low_dbm": intermod[0], "im3_high_dbm": intermod[1]}


def main():
    path = os.path.join(run_dir(), "linearity.txt")
    table = read_table(path)
    figures = iip3_figures(column(table, "time", path), column(table, "v(rfout_load)", path))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
