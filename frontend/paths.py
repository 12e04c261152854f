"""Test-tone path terms at 2.45 GHz from the paths bench's three AC runs."""

import argparse
import os
import sys

import numpy as np

from .spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

TONE_HZ = 2.45e9
NORTON_OHMS = 25.0

# unit counts of injector_caps
UNITS_A = 2
UNITS_T = 12
UNITS_B1 = 12
UNITS_B2 = 6

# The drawn injector's extraction puts wiring beside every MIM group: 7.3 fF
# beside C_A, 10.9 fF beside C_T, 21.9 fF beside C_B1 and 11.0 fF beside C_B2,
# so 1.82 fF a unit. It does not follow the MIM corner, so each path's ideal
# counts it with its units. Left out, it moved path A and path B by 0.07 dB at
# the MIM corners even with ideal switches and an ideal C_N.
WIRE_PER_UNIT_FF = 1.82

# Shunt at the divider node besides C_B1 and the C_B2 branch (C_N, its
# junctions, switch B and the wiring on n), as n_shunt_pf reads it at tt.
# Path B's ideal holds it fixed while the MIM units take the corner's value, so
# the path B term shows the drift of that shunt and not the MIM corner's share
# of the divider.
SHUNT_PF = 1.568

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
TERMS = ("path_a_db", "path_t_db", "path_b_db", "tone_db", "din_db", "ratio_db", "s21_test_db")

RUN_FILES = {
    "a": ("paths_a.txt", ("v(tone)", "v(rfout)", "v(xdut.din)", "v(xdut.xinject.t)", "i(vunit)")),
    "s21": ("paths_s21.txt", ("v(port2)",)),
    "b": ("paths_b.txt", ("v(tone)", "v(xdut.din)", "v(xdut.xinject.n)", "v(xdut.xinject.m)")),
}


def db(ratio):
    return float(20 * np.log10(abs(ratio)))


def centre_values(path, names):
    """Complex values of the named vectors at 2.45 GHz."""
    table = read_table(path)
    frequency = column(table, "frequency", path).real
    index = int(np.argmin(np.abs(frequency - TONE_HZ)))
    if abs(frequency[index] - TONE_HZ) > 1e6:
        raise SpiceDataError(f"{path} has no point at {TONE_HZ / 1e9} GHz")
    values = {}
    for name in names:
        vector = column(table, name, path)
        if not np.iscomplexobj(vector):
            raise SpiceDataError(f"{path}: {name} must be a complex AC vector")
        values[name] = complex(vector[index])
    return values


def read_runs(folder):
    return {key: centre_values(os.path.join(folder, name), names) for key, (name, names) in RUN_FILES.items()}


def path_figures(runs, shunt_pf=SHUNT_PF, wire_ff=WIRE_PER_UNIT_FF, hz=TONE_HZ):
    """Each path's transfer over its ideal, in dB, with the unit cap and S21 in test mode.

    Path A is RFOUT per TONE over S21 x 25 ohm x w C_A. Path T is DIN per RFOUT
    over the share of DIN's capacitance that C_T holds, which V(DIN)/V(t)
    shows. Path B is DIN per TONE over the divider C_B1 / (C_B1 + shunt + C_B2's
    branch) times C_B2's share of DIN, V(DIN)/V(m). The ratio term is the
    reading A over reading B ratio, both for the same tone source, over
    S21 x 25 ohm x w C_A C_T / (C_B2 x divider), so it is the sum of the three
    path terms, TONE's loading in the two modes and DIN's load in the two modes.
    """
    omega = 2 * np.pi * hz
    a, b = runs["a"], runs["b"]

    unit = abs(a["i(vunit)"]) / omega
    if not 10e-15 < unit < 100e-15:
        raise SpiceDataError(f"MIM unit reads {unit * 1e15:.4g} fF")
    cell = unit + wire_ff * 1e-15
    c_a, c_t, c_b1, c_b2 = (count * cell for count in (UNITS_A, UNITS_T, UNITS_B1, UNITS_B2))
    s21 = abs(2 * runs["s21"]["v(port2)"])

    for name, value in list(a.items()) + list(b.items()):
        if value == 0:
            raise SpiceDataError(f"{name} is zero")

    share_t = a["v(xdut.din)"] / a["v(xdut.xinject.t)"]
    share_b = b["v(xdut.din)"] / b["v(xdut.xinject.m)"]
    branch_b2 = c_b2 * abs(1 - share_b)
    divider = c_b1 / (c_b1 + shunt_pf * 1e-12 + branch_b2)

    n = b["v(xdut.xinject.n)"]
    shunt = (c_b1 * (b["v(tone)"] - n) - c_b2 * (b["v(xdut.xinject.m)"] - b["v(xdut.din)"])) / n

    ideal_a = s21 * NORTON_OHMS * omega * c_a
    ideal_ratio = ideal_a * c_t / (c_b2 * divider)
    return {
        "path_a_db": db(a["v(rfout)"] / a["v(tone)"] / ideal_a),
        "path_t_db": db(a["v(xdut.din)"] / a["v(rfout)"] / abs(share_t)),
        "path_b_db": db(b["v(xdut.din)"] / b["v(tone)"] / (divider * abs(share_b))),
        "tone_db": db(a["v(tone)"] / b["v(tone)"]),
        "din_db": db(abs(share_t) / abs(share_b) * c_b2 / c_t),
        "ratio_db": db(a["v(xdut.din)"] / b["v(xdut.din)"] / ideal_ratio),
        "s21_test_db": db(s21),
        "unit_ff": unit * 1e15,
        "n_shunt_pf": shunt.real * 1e12,
        "switch_b_db": db(b["v(xdut.xinject.m)"] / n),
    }


def corner_table(folder, corners=CORNERS):
    """Figures of each corner's run under folder, and each term against tt."""
    missing = [corner for corner in corners if not os.path.isdir(os.path.join(folder, corner))]
    if missing:
        raise SpiceDataError(f"{folder} has no run at {', '.join(missing)}")
    figures = {corner: path_figures(read_runs(os.path.join(folder, corner))) for corner in corners}
    moves = {corner: {term: figures[corner][term] - figures["tt"][term] for term in TERMS} for corner in corners}
    spreads = {term: max(row[term] for row in figures.values()) - min(row[term] for row in figures.values())
               for term in TERMS}
    return figures, moves, spreads


def render(figures, moves, spreads):
    names = [term.removesuffix("_db") for term in TERMS]
    lines = ["| Corner | " + " | ".join(names) + " |", "|---" * (len(TERMS) + 1) + "|"]
    for corner, row in figures.items():
        lines.append(f"| {corner} | " + " | ".join(f"{row[term]:+.3f}" for term in TERMS) + " |")
    for corner, row in moves.items():
        if corner != "tt":
            lines.append(f"| {corner} - tt | " + " | ".join(f"{row[term]:+.3f}" for term in TERMS) + " |")
    lines.append("| spread | " + " | ".join(f"{spreads[term]:.3f}" for term in TERMS) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", metavar="FOLDER",
                        help="print the terms of every CI corner's run in FOLDER/CORNER and their moves against tt")
    options = parser.parse_args(argv)
    if options.corners:
        print(render(*corner_table(options.corners)))
        return
    for name, value in path_figures(read_runs(run_dir())).items():
        report(name, value)


if __name__ == "__main__":
    main_guard(lambda: main(sys.argv[1:]))
