"""Reading ngspice wrdata tables and printing figures for the benches."""

import os
import sys

import numpy as np


class SpiceDataError(RuntimeError):
    pass


def run_dir():
    """Folder of the current run: $SIGNOFF_DIR under signoff, else the working folder."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def read_table(path):
    """Read a table written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. A complex vector takes two columns
    under one name and comes back as a complex array.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpiceDataError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise SpiceDataError(f"{path} holds no table")
    width = len(header)
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise SpiceDataError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise SpiceDataError(f"{path}: rows do not match its {width} header names")
    if not np.all(np.isfinite(data)):
        raise SpiceDataError(f"{path} holds a value that is not finite")

    table = {}
    column = 0
    while column < width:
        name = header[column]
        if column + 1 < width and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise SpiceDataError(f"{path} has no column {name}; it has {sorted(table)}")
    return table[name]


def report(name, value):
    """Print one figure in the form the sign-off reads."""
    if value is None or not np.isfinite(value):
        raise SpiceDataError(f"figure {name} is not a finite number: {value}")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a post-script's main, turning a measurement error into a non-zero exit."""
    try:
        function()
    except SpiceDataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
