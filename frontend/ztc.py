"""ZTC points of the two RF devices and the margin of their in-circuit bias.

M1's points are in applied gate voltage, gate to VSS, with the input coil's DC
resistance in its source leg. M2's are in its own gate-source voltage. A ZTC
point is where the curves at the coldest and hottest temperatures cross:
drain current for one point, its slope against the swept voltage for the other.
"""

import glob
import os
import re

import numpy as np

from .spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

# curves below this current are left out, where they are all leakage
FLOOR_AMPS = 1e-6
BIAS_TABLE = "ztc_bias.txt"


def read_curves(folder, device):
    """Curves of one device as {temperature: (voltage, current)}, one table each."""
    curves = {}
    paths = sorted(glob.glob(os.path.join(folder, f"ztc_{device}_t*")))
    for path in paths:
        table = read_table(path)
        temps = column(table, "temp_c", path)
        if np.ptp(temps) > 1e-9:
            raise SpiceDataError(f"{path} mixes temperatures")
        voltage = column(table, "vgs", path)
        current = column(table, "id", path)
        curves[float(temps[0])] = (voltage, current)
    if len(curves) < 2:
        raise SpiceDataError(f"need curves at two temperatures or more for {device}, found {len(paths)}")
    return curves


def falling_crossing(voltage, difference, valid):
    """Voltage where difference goes from positive to negative, over the valid points."""
    index = np.flatnonzero(valid[:-1] & valid[1:] & (difference[:-1] > 0) & (difference[1:] <= 0))
    if len(index) == 0:
        raise SpiceDataError("the hot and cold curves do not cross inside the sweep")
    if len(index) > 1:
        raise SpiceDataError(f"the hot and cold curves cross {len(index)} times")
    i = index[0]
    share = difference[i] / (difference[i] - difference[i + 1])
    return float(voltage[i] + share * (voltage[i + 1] - voltage[i]))


def ztc_points(curves):
    """ZTC voltages (current, transconductance) from the coldest and hottest curves."""
    cold, hot = min(curves), max(curves)
    voltage, cold_current = curves[cold]
    hot_voltage, hot_current = curves[hot]
    if len(hot_voltage) != len(voltage) or not np.allclose(hot_voltage, voltage, atol=1e-6):
        raise SpiceDataError("curves are not swept over the same voltages")
    if np.any(np.diff(voltage) <= 0):
        raise SpiceDataError("sweep voltage must rise")
    valid = (cold_current > FLOOR_AMPS) | (hot_current > FLOOR_AMPS)
    current_point = falling_crossing(voltage, hot_current - cold_current, valid)
    slope = np.gradient(hot_current, voltage) - np.gradient(cold_current, voltage)
    transconductance_point = falling_crossing(voltage, slope, valid)
    return current_point, transconductance_point


def margin_mv(bias, points):
    """How far bias sits inside the interval of the two points, in mV (negative outside)."""
    low, high = min(points), max(points)
    return 1e3 * min(bias - low, high - bias)


def ztc_figures(folder):
    bias_path = os.path.join(folder, BIAS_TABLE)
    bias = read_table(bias_path)
    figures = {}
    for device, bias_column in (("m1", "vg1"), ("m2", "vgs2")):
        current_point, transconductance_point = ztc_points(read_curves(folder, device))
        value = float(column(bias, bias_column, bias_path)[0])
        figures[f"{device}_ztc_id_v"] = current_point
        figures[f"{device}_ztc_gm_v"] = transconductance_point
        figures[f"{device}_bias_v"] = value
        figures[f"{device}_margin_mv"] = margin_mv(value, (current_point, transconductance_point))
    return figures


def main():
    for name, value in ztc_figures(run_dir()).items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
