"""Gain and supply-current change over temperature, from the tempco bench's table."""

import os

import numpy as np

from .spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

# every 20 C from -20 to 120 C, and 27 C
TEMPERATURES = (-20, 0, 20, 27, 40, 60, 80, 100, 120)


def tempco_figures(table, path="tempco.txt"):
    temps = column(table, "temp_c", path)
    gains = column(table, "s21_db", path)
    currents = column(table, "idd_a", path)
    if sorted(np.round(temps).astype(int).tolist()) != sorted(TEMPERATURES):
        raise SpiceDataError(f"{path} holds temperatures {temps.tolist()}, not {list(TEMPERATURES)}")
    if np.any(currents <= 0):
        raise SpiceDataError(f"{path} has a supply current that is not positive")
    return {
        "gain_change_db": float(np.max(gains) - np.min(gains)),
        "idd_change_pct": float(100 * (np.max(currents) - np.min(currents)) / np.min(currents)),
        "gain_min_db": float(np.min(gains)),
        "gain_max_db": float(np.max(gains)),
        "idd_min_ma": float(1e3 * np.min(currents)),
        "idd_max_ma": float(1e3 * np.max(currents)),
    }


def main():
    path = os.path.join(run_dir(), "tempco.txt")
    for name, value in tempco_figures(read_table(path), path).items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
