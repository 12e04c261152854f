import pathlib
import re

import numpy as np
import pytest

from frontend import ztc
from frontend.spicedata import SpiceDataError

ROOT = pathlib.Path(__file__).resolve().parents[1]
COLD, HOT = -20.0, 120.0


def square_law(voltage, celsius):
    """Drain current with mobility falling as T^-1.5 and threshold falling 1 mV/K."""
    kelvin = celsius + 273.15
    mobility = (kelvin / 300.0) ** -1.5
    threshold = 0.55 - 1e-3 * (celsius - 27.0)
    return 4e-3 * mobility * np.maximum(voltage - threshold, 0.0) ** 2


def analytic_points():
    mobility = {t: ((t + 273.15) / 300.0) ** -1.5 for t in (COLD, HOT)}
    threshold = {t: 0.55 - 1e-3 * (t - 27.0) for t in (COLD, HOT)}
    root = {t: np.sqrt(mobility[t]) for t in (COLD, HOT)}
    current = (threshold[COLD] * root[COLD] - threshold[HOT] * root[HOT]) / (root[COLD] - root[HOT])
    slope = (threshold[COLD] * mobility[COLD] - threshold[HOT] * mobility[HOT]) \
        / (mobility[COLD] - mobility[HOT])
    return current, slope


def write_curve(folder, device, celsius, voltage, current):
    lines = [" vgs id temp_c"]
    lines += [f" {v:.9e} {i:.9e} {celsius:.3f}" for v, i in zip(voltage, current)]
    (folder / f"ztc_{device}_t{celsius:g}").write_text("\n".join(lines) + "\n")


def write_device(folder, device, temperatures=(COLD, 27.0, HOT), offset=0.0):
    voltage = np.arange(0.3, 1.6, 1e-3)
    for celsius in temperatures:
        write_curve(folder, device, celsius, voltage, square_law(voltage - offset, celsius))


def test_square_law_crossings():
    voltage = np.arange(0.3, 1.6, 1e-3)
    curves = {t: (voltage, square_law(voltage, t)) for t in (COLD, 27.0, HOT)}
    current_point, slope_point = ztc.ztc_points(curves)
    expected_current, expected_slope = analytic_points()
    assert current_point == pytest.approx(expected_current, abs=1e-3)
    assert slope_point == pytest.approx(expected_slope, abs=1e-3)
    # the transconductance point sits below the current point, about halfway in overdrive
    assert slope_point < current_point


def test_margin_sign_and_order():
    assert ztc.margin_mv(0.90, (0.95, 0.80)) == pytest.approx(50.0)
    assert ztc.margin_mv(0.90, (0.80, 0.95)) == pytest.approx(50.0)
    assert ztc.margin_mv(0.83, (0.80, 0.95)) == pytest.approx(30.0)
    assert ztc.margin_mv(0.75, (0.80, 0.95)) == pytest.approx(-50.0)
    assert ztc.margin_mv(1.00, (0.95, 0.80)) == pytest.approx(-50.0)


def test_figures_from_a_run_folder(tmp_path):
    write_device(tmp_path, "m1")
    write_device(tmp_path, "m2", offset=0.1)
    expected_current, expected_slope = analytic_points()
    bias_m1 = expected_slope + 0.030
    bias_m2 = expected_current + 0.1 - 0.020
    (tmp_path / ztc.BIAS_TABLE).write_text(
        f"vg1 vgs1 vgs2 vd1 vmid vd2\n{bias_m1} 0.7 {bias_m2} 0.7 0.7 1.7\n")
    figures = ztc.ztc_figures(str(tmp_path))
    assert figures["m1_ztc_gm_v"] == pytest.approx(expected_slope, abs=1e-3)
    assert figures["m2_ztc_id_v"] == pytest.approx(expected_current + 0.1, abs=1e-3)
    assert figures["m1_margin_mv"] == pytest.approx(30.0, abs=1.0)
    assert figures["m2_margin_mv"] == pytest.approx(20.0, abs=1.0)


def test_one_temperature_fails(tmp_path):
    write_device(tmp_path, "m1", temperatures=(27.0,))
    with pytest.raises(SpiceDataError):
        ztc.read_curves(str(tmp_path), "m1")


def test_curves_that_never_cross_fail():
    voltage = np.arange(0.3, 1.6, 1e-3)
    cold = square_law(voltage, COLD)
    curves = {COLD: (voltage, cold), HOT: (voltage, 1.2 * cold + 1e-7)}
    with pytest.raises(SpiceDataError):
        ztc.ztc_points(curves)


def test_missing_bias_table_fails(tmp_path):
    write_device(tmp_path, "m1")
    write_device(tmp_path, "m2")
    with pytest.raises(SpiceDataError):
        ztc.ztc_figures(str(tmp_path))


def test_bench_coil_matches_the_input_coil():
    core = (ROOT / "circuits" / "lna_core.spice").read_text()
    bench = (ROOT / "benches" / "ztc.sp").read_text()
    core_coil = re.search(r"^x\S*\s+rfin\s+vss\s+vss\s+coil\s+ind=(\S+)", core, re.M | re.I)
    bench_coil = re.search(r"^xchar_coil\s+\S+\s+0\s+0\s+coil\s+ind=(\S+)", bench, re.M | re.I)
    assert core_coil and bench_coil
    assert core_coil.group(1).lower() == bench_coil.group(1).lower()
