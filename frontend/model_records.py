"""Model records too long for CI: gain and IIP3 over temperature and supply, and the estimate's error spread.

Usage: python -m frontend.model_records [--reuse], from the project's root. It runs
the model bench at the CI corners, over temperature and over supply at tt, and the
linearity bench at tt, then writes doc/model_records.rst and its plots. --reuse
skips the runs and reads the ones already under build/records.
"""

import glob
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import model, sparams  # noqa: E402
from .model_bench import PARAMETER_FILE  # noqa: E402
from .linearity import iip3_figures  # noqa: E402
from .spicedata import SpiceDataError, column, main_guard, read_table  # noqa: E402

RECORDS = "build/records"
DOCUMENT = "doc/model_records.rst"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
TEMPERATURES = (-20, 0, 20, 27, 40, 60, 80, 100, 120)
SUPPLIES = (1.62, 1.80, 1.98)
OFFSETS_MV = (-2.0, -1.0, 0.0, 1.0, 2.0)
OXIDE_SPREADS = (0.036, 0.072)
IIP3_STRETCH_DBM = -10.0
GAIN_CHANGE_MAX_DB = 2.5
RUNS = {
    "corners": ["model", "--corner", ",".join(CORNERS)],
    "temperature": ["model", "--corner", "tt", "--at", "temp=" + ",".join(str(t) for t in TEMPERATURES)],
    "supply": ["model", "--corner", "tt", "--at", "vdd=" + ",".join(f"{v:.2f}" for v in SUPPLIES)],
    "linearity": ["linearity", "--corner", "tt"],
}


def command(name):
    return ["signoff", "sim", "signoff/lna.toml", *RUNS[name], "-j", "2", "--out", f"{RECORDS}/{name}"]


def run_all():
    """Every run, whatever its rows say, since a missed row is still a record."""
    os.makedirs(RECORDS, exist_ok=True)
    for name in RUNS:
        with open(f"{RECORDS}/{name}.log", "w") as log:
            subprocess.run(command(name), stdout=log, stderr=subprocess.STDOUT)


def model_points(name):
    """Parameters and transistor figures of every model run under one record folder."""
    points = []
    for path in sorted(glob.glob(f"{RECORDS}/{name}/spec/model/*/{PARAMETER_FILE}")):
        folder = os.path.dirname(path)
        parameters = model.load_parameters(path)
        frequency, runs = sparams.read_runs(folder)
        transistor = sparams.sparams_figures(sparams.network_from_runs(frequency, runs))
        points.append((parameters, model.model_figures(parameters), transistor))
    if not points:
        raise SpiceDataError(f"{RECORDS}/{name} holds no model run; see {RECORDS}/{name}.log")
    return points


def expect(points, key, values, name):
    found = sorted(round(point[0][key], 2) for point in points)
    wanted = sorted(round(value, 2) for value in values)
    if found != wanted:
        raise SpiceDataError(f"the {name} record holds {key} {found}, not {wanted}")


def by_corner(points):
    table = {point[0]["corner"]: point for point in points}
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise SpiceDataError(f"the corner record has no run at {', '.join(missing)}")
    return [table[corner] for corner in CORNERS]


def transistor_iip3():
    path = f"{RECORDS}/linearity/spec/linearity/tt/linearity.txt"
    table = read_table(path)
    return iip3_figures(column(table, "time", path), column(table, "v(rfout_load)", path))["iip3_dbm"]


def spread_error(gain, detector, offset_mv, oxide_scale=1.0, divider=None):
    """Estimate error magnitude, or infinity where a reading goes negative and the tester has no answer."""
    try:
        return abs(model.estimate_error_db(gain, detector, 1e-3 * offset_mv, oxide_scale, divider))
    except model.ModelError:
        return math.inf


def estimate_spread(parameters, figures):
    """Worst estimate error over the offsets and the oxide spreads, and its law term alone."""
    detector, divider = parameters["detector"], parameters["divider"]
    gain = figures["s21_db"]
    law = model.estimate_error_db(gain, detector)
    worst = {}
    for limit in (1.0, 2.0):
        worst[limit] = max(spread_error(gain, detector, offset) for offset in OFFSETS_MV if abs(offset) <= limit)
    for spread in OXIDE_SPREADS:
        worst[spread] = max(spread_error(gain, detector, offset, scale, divider)
                            for offset in OFFSETS_MV if abs(offset) <= 1.0
                            for scale in (1 - spread, 1 + spread))
    return law, worst


def reading_a_mv(parameters, figures):
    detector = parameters["detector"]
    amplitude = model.centre_amplitude(detector) * 10 ** ((figures["s21_db"] - model.OFFSET_DB) / 20)
    return 1e3 * model.detector_reading(amplitude, detector)


def decibels(value):
    return "no answer" if math.isinf(value) else f"{value:.2f}"


def table(header, rows):
    """An RST simple table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def plot_sweep(points, key, label, title, path):
    """Model and transistor S21 with the model's IIP3 against one swept quantity."""
    points = sorted(points, key=lambda point: point[0][key])
    values = [point[0][key] for point in points]
    figure, gain_axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    gain_axis.plot(values, [point[1]["s21_db"] for point in points], "o-", color="tab:blue", label="model S21")
    gain_axis.plot(values, [point[2]["s21_db"] for point in points], "x--", color="tab:cyan",
                   label="transistor S21")
    gain_axis.set_xlabel(label)
    gain_axis.set_ylabel("S21 at 2.45 GHz (dB)", color="tab:blue")
    intercept_axis = gain_axis.twinx()
    intercept_axis.plot(values, [point[1]["iip3_dbm"] for point in points], "s-", color="tab:red")
    intercept_axis.set_ylabel("IIP3 (dBm)", color="tab:red")
    gain_axis.legend(loc="lower left", fontsize=8)
    gain_axis.set_title(title)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_estimate(points, path):
    offsets = np.linspace(-2e-3, 2e-3, 41)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for parameters, figures, _ in points:
        errors = []
        for offset in offsets:
            try:
                errors.append(model.estimate_error_db(figures["s21_db"], parameters["detector"], offset))
            except model.ModelError:
                errors.append(math.nan)
        axis.plot(1e3 * offsets, errors, label=parameters["corner"])
    axis.axhline(1.5, color="0.6", linewidth=0.8)
    axis.axhline(-1.5, color="0.6", linewidth=0.8)
    axis.set_ylim(-4, 2)
    axis.set_xlabel("detector residual offset (mV)")
    axis.set_ylabel("estimate minus S21 (dB)")
    axis.set_title("Model estimate error against offset")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SpiceDataError(f"cannot name the commit: {error}") from error
    return commit + (" with uncommitted changes" if dirty else "")


def verdict(value, limit):
    return "met" if value >= limit else "missed"


def document(corners, temperature, supply, linearity_dbm, commit):
    tt = corners[0]
    swing = model.gate_source_gain(2 * math.pi * model.CENTRE_HZ, tt[0])
    swing_ratio = abs(swing["m2"]) / abs(swing["m1"])
    smallest = min(corners, key=lambda point: reading_a_mv(point[0], point[1]))
    worst_error = max(abs(figures["s21_db"] - transistor["s21_db"]) for _, figures, transistor in corners)
    gains = [point[1]["s21_db"] for point in temperature]
    transistor_gains = [point[2]["s21_db"] for point in temperature]
    change = max(gains) - min(gains)
    transistor_change = max(transistor_gains) - min(transistor_gains)
    intercepts = [point[1]["iip3_dbm"] for point in temperature + supply]
    lines = [
        ".. Generated by frontend/model_records.py (make records); do not edit.",
        "",
        "Model records",
        "=============",
        "",
        "These records come from the behavioural model in ``frontend/model.py``. Its parameters",
        "are taken from block simulations that the model bench makes at each point, with the four",
        "core leaves extracted, and each point also runs the transistor S-parameter deck, so every",
        "model S21 below stands beside the transistors' own.",
        f"``make records`` made the runs on commit {commit} with these commands:",
        "",
    ]
    lines += [f"- ``{' '.join(command(name))}``" for name in RUNS]
    lines += [
        "",
        "Corners",
        "-------",
        "",
        table(["Corner", "Model S21 (dB)", "Transistor S21 (dB)", "Model S11 (dB)", "Model NF (dB)",
               "Model IIP3 (dBm)", "Law exponent", "Centre reading (mV)"],
              [[parameters["corner"], f"{figures['s21_db']:.2f}", f"{transistor['s21_db']:.2f}",
                f"{figures['s11_max_db']:.1f}", f"{figures['nf_db']:.2f}", f"{figures['iip3_dbm']:.1f}",
                f"{figures['law_exponent']:.3f}", f"{figures['centre_mv']:.2f}"]
               for parameters, figures, transistor in corners]),
        "",
        "S11 and the noise figure are the worst over 2.40 to 2.50 GHz. The model's gain",
        f"stays within {worst_error:.3f} dB of the transistors' at every corner.",
        "",
        "Linearity",
        "---------",
        "",
        f"At tt the model gives an IIP3 of {tt[1]['iip3_dbm']:.1f} dBm against {linearity_dbm:.1f} dBm from the",
        f"linearity bench on transistors. The specification's stretch of {IIP3_STRETCH_DBM:.0f} dBm is",
        f"{verdict(tt[1]['iip3_dbm'], IIP3_STRETCH_DBM)} by the model and {verdict(linearity_dbm, IIP3_STRETCH_DBM)} "
        "on transistors.",
        f"M2 sets the intercept, since its gate-source swing is {swing_ratio:.1f} times M1's. The cubic terms",
        f"alone would give {tt[1]['iip3_cubic_dbm']:.1f} dBm. The rest is M2's own second-order current at the",
        "tone spacing, which returns to its gate-source voltage through the middle node and mixes",
        "with the tones again.",
        f"Over temperature and supply the model's IIP3 runs from {min(intercepts):.1f} to {max(intercepts):.1f} dBm.",
        "",
        "Temperature",
        "-----------",
        "",
        table(["Temperature (C)", "Model S21 (dB)", "Transistor S21 (dB)", "Model NF (dB)", "Model IIP3 (dBm)",
               "Core current (mA)", "Coil Q", "Law exponent", "Centre reading (mV)"],
              [[f"{parameters['temp_c']:.0f}", f"{figures['s21_db']:.2f}", f"{transistor['s21_db']:.2f}",
                f"{figures['nf_db']:.2f}", f"{figures['iip3_dbm']:.1f}", f"{figures['core_ma']:.2f}",
                f"{figures['interstage_q']:.2f}", f"{figures['law_exponent']:.3f}", f"{figures['centre_mv']:.2f}"]
               for parameters, figures, transistor in temperature]),
        "",
        f"The model's gain changes by {change:.2f} dB over -20 to 120 C and the transistors' by",
        f"{transistor_change:.2f} dB, against the specification's {GAIN_CHANGE_MAX_DB} dB. The coil Q is the",
        "interstage coil's at 2.45 GHz from its fixture, which follows the coil's specified law.",
        "The noise figure is the worst over the band with the source at 290 K, and the detector",
        "columns are its law exponent and its reading at the centre level in reading B.",
        "",
        ".. image:: model_temperature.png",
        "",
        "Supply",
        "------",
        "",
        table(["VDD (V)", "Model S21 (dB)", "Transistor S21 (dB)", "Model NF (dB)", "Model IIP3 (dBm)",
               "Core current (mA)", "Law exponent", "Centre reading (mV)"],
              [[f"{parameters['vdd_v']:.2f}", f"{figures['s21_db']:.2f}", f"{transistor['s21_db']:.2f}",
                f"{figures['nf_db']:.2f}", f"{figures['iip3_dbm']:.1f}", f"{figures['core_ma']:.2f}",
                f"{figures['law_exponent']:.3f}", f"{figures['centre_mv']:.2f}"]
               for parameters, figures, transistor in supply]),
        "",
        ".. image:: model_supply.png",
        "",
        "Gain estimate",
        "-------------",
        "",
        "The tester's estimate is K + (20/p) log10(V_A/V_B) with the constants of",
        "``frontend/estimate.py``. Here the model puts reading B at the detector's centre level",
        "and reading A (S21 - K) dB away in amplitude, with the detector law of each corner,",
        "and adds a residual offset to both readings and a spread to C_N's oxide. The law term is",
        "the error with neither. The oxide term is the estimate's shift for 3.6% more oxide",
        "capacitance, from the divider's equation, which the tester's budget takes as 0.31 dB.",
        "",
        table(["Corner", "Reading A (mV)", "Law term (dB)", "Offset 1 mV (dB)", "Offset 2 mV (dB)", "1 mV, oxide 3.6% (dB)",
               "1 mV, oxide 7.2% (dB)", "Oxide term (dB)"],
              [[parameters["corner"], f"{reading_a_mv(parameters, figures):.2f}", f"{law:+.2f}", decibels(worst[1.0]), decibels(worst[2.0]),
                decibels(worst[OXIDE_SPREADS[0]]), decibels(worst[OXIDE_SPREADS[1]]), f"{figures['oxide_db']:.2f}"]
               for (parameters, figures, _), (law, worst) in
               ((point, estimate_spread(point[0], point[1])) for point in corners)]),
        "",
        "The error columns are the worst over offsets of either sign up to the amount given, and",
        "no answer means that an offset that large turns reading A negative. The",
        "model leaves out the MIM corner and the tap's loading of RFOUT, which the estimate bench",
        "sees on transistors, so these figures are the detector's and the oxide's share alone.",
        f"Reading A is smallest at {smallest[0]['corner']}, {reading_a_mv(smallest[0], smallest[1]):.2f} mV, and there an offset",
        f"of 1 mV alone gives {decibels(estimate_spread(smallest[0], smallest[1])[1][1.0])} dB against the specification's 1.5 dB.",
        "",
        ".. image:: model_estimate.png",
        "",
    ]
    return "\n".join(lines)


def main():
    # named before any output is written, since the plots are tracked files
    commit = git_commit()
    if "--reuse" not in sys.argv[1:]:
        run_all()
    corners = by_corner(model_points("corners"))
    temperature = sorted(model_points("temperature"), key=lambda point: point[0]["temp_c"])
    supply = sorted(model_points("supply"), key=lambda point: point[0]["vdd_v"])
    expect(temperature, "temp_c", TEMPERATURES, "temperature")
    expect(supply, "vdd_v", SUPPLIES, "supply")
    linearity_dbm = transistor_iip3()

    plot_sweep(temperature, "temp_c", "temperature (C)", "Model over temperature, tt, extracted leaves",
               "doc/model_temperature.png")
    plot_sweep(supply, "vdd_v", "VDD (V)", "Model over supply, tt, 27 C, extracted leaves", "doc/model_supply.png")
    plot_estimate(corners, "doc/model_estimate.png")
    with open(DOCUMENT, "w") as handle:
        handle.write(document(corners, temperature, supply, linearity_dbm, commit))


if __name__ == "__main__":
    main_guard(main)
