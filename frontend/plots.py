"""Datasheet plots from the bench records of a finished run at one corner.

Usage: python -m frontend.plots SPEC_FOLDER OUT_FOLDER, where SPEC_FOLDER is the
spec folder of a whole signoff run (build/signoff/lna/spec), holding the tempco
and function records.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .function import SCHEDULE  # noqa: E402
from .signals import smooth  # noqa: E402
from .spicedata import read_table  # noqa: E402


def gain_over_temperature(run, out, corner="tt"):
    table = read_table(os.path.join(run, "tempco", corner, "tempco.txt"))
    figure, gain_axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    gain_axis.plot(table["temp_c"], table["s21_db"], "o-", color="tab:blue")
    gain_axis.set_xlabel("temperature (C)")
    gain_axis.set_ylabel("S21 at 2.45 GHz (dB)", color="tab:blue")
    current_axis = gain_axis.twinx()
    current_axis.plot(table["temp_c"], 1e3 * table["idd_a"], "s--", color="tab:red")
    current_axis.set_ylabel("supply current (mA)", color="tab:red")
    gain_axis.set_title(f"Gain and supply current, {corner}, extracted leaves")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "gain_temperature.png"))
    plt.close(figure)


def readings(run, out, corner="tt"):
    table = read_table(os.path.join(run, "function", corner, "function.txt"))
    time, reading = smooth(table["time"], table["reading"], 10 / 2.45e9)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(1e6 * time, 1e3 * reading, color="tab:green")
    labels = {"t_a1": "A", "t_b1": "B", "t_a2": "A", "t_off1": "off", "t_b0": "B", "t_off2": "off", "t_a0": "A"}
    for key, label in labels.items():
        axis.axvline(1e6 * SCHEDULE[key], color="0.7", linewidth=0.8)
        axis.text(1e6 * SCHEDULE[key] + 0.05, axis.get_ylim()[1] * 0.9, label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V(DET) - V(DETREF) (mV)")
    axis.set_title(f"Detector readings through the modes, {corner}, extracted leaves")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "readings.png"))
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, out = sys.argv[1:]
    gain_over_temperature(run, out)
    readings(run, out)


if __name__ == "__main__":
    main()
