import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from frontend import sparams
from frontend.spicedata import SpiceDataError

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sparams_pads.sp"
Z0 = 50.0


def pi_network_s(series, shunt_in, shunt_out, z0=Z0):
    """S-parameters of a resistive pi network from its ABCD matrix."""
    y_in, y_out = 1 / shunt_in, 1 / shunt_out
    a = 1 + series * y_out
    b = series
    c = y_in + y_out + series * y_in * y_out
    d = 1 + series * y_in
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator]])


def mu_of(s):
    return sparams.edwards_sinsky_mu(np.asarray(s)[None, :, :])[0]


def port_records(s_per_frequency, z0=Z0):
    """Port voltages and currents for the two unit excitations of a known S."""
    runs = []
    for driven in range(2):
        incident = np.zeros((len(s_per_frequency), 2), complex)
        incident[:, driven] = 1.0
        reflected = np.einsum("fij,fj->fi", s_per_frequency, incident)
        voltage = np.sqrt(z0) * (incident + reflected)
        current = (incident - reflected) / np.sqrt(z0)
        runs.append([(voltage[:, port], current[:, port]) for port in range(2)])
    return runs


def grid():
    return np.linspace(0.1e9, 10e9, 991)


def test_matched_pad_closed_form():
    s = pi_network_s(37.35, 150.48, 150.48)
    assert abs(s[0, 0]) < 1e-3
    assert 20 * np.log10(abs(s[1, 0])) == pytest.approx(-6.0, abs=0.01)
    # a matched pad has mu = 1/|S21|^2
    assert mu_of(s) == pytest.approx(1 / abs(s[1, 0]) ** 2, rel=1e-3)


def test_s_matrix_recovers_an_asymmetric_network():
    frequency = grid()
    s = np.broadcast_to(pi_network_s(80.0, 1e9, 120.0), (len(frequency), 2, 2)).copy()
    recovered = sparams.s_matrix(port_records(s))
    assert np.allclose(recovered, s, atol=1e-12)
    assert abs(s[0, 0, 0] - s[0, 1, 1]) > 0.1


def test_s_matrix_does_not_depend_on_drive_level():
    frequency = grid()
    s = np.broadcast_to(pi_network_s(80.0, 300.0, 120.0), (len(frequency), 2, 2)).copy()
    runs = port_records(s)
    scaled = [[(3 * v, 3 * i) for v, i in runs[0]], [(0.5j * v, 0.5j * i) for v, i in runs[1]]]
    assert np.allclose(sparams.s_matrix(scaled), s, atol=1e-12)


def test_dependent_runs_fail():
    s = np.broadcast_to(pi_network_s(37.35, 150.48, 150.48), (5, 2, 2)).copy()
    runs = port_records(s)
    with pytest.raises(SpiceDataError):
        sparams.s_matrix([runs[0], runs[0]])


def synthetic_network(s11_db_edges):
    """A matched 10 dB pad whose S11 moves linearly in dB across the sweep."""
    frequency = grid()
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0] = 10 ** (np.linspace(*s11_db_edges, len(frequency)) / 20)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-10 / 20)
    return sparams.network_from_runs(frequency, port_records(s))


# S22 is exactly zero here, and skrf warns on its dB value
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("edges", [(-30.0, -5.0), (-5.0, -30.0)])
def test_worst_s11_and_least_mu_in_both_orders(edges):
    figures = sparams.sparams_figures(synthetic_network(edges))
    frequency = grid()
    s11_db = np.linspace(*edges, len(frequency))
    band = (frequency >= 2.4e9 - 1) & (frequency <= 2.5e9 + 1)
    assert figures["s11_max_db"] == pytest.approx(s11_db[band].max(), abs=1e-6)
    assert figures["s21_db"] == pytest.approx(-10.0, abs=1e-6)
    # mu falls as S11 grows, so its least value sits where S11 is largest
    s11 = 10 ** (max(edges) / 20)
    expected_mu = (1 - s11 ** 2) / (abs(-0.1 * s11) + 0.1)
    assert figures["mu_min"] == pytest.approx(expected_mu, rel=1e-6)


@pytest.mark.parametrize("edges", [(-25.0, -4.0), (-4.0, -25.0)])
def test_worst_s22_in_both_orders(edges):
    frequency = grid()
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0] = 0.1
    s[:, 1, 1] = 10 ** (np.linspace(*edges, len(frequency)) / 20)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-10 / 20)
    figures = sparams.sparams_figures(sparams.network_from_runs(frequency, port_records(s)))
    band = (frequency >= 2.4e9 - 1) & (frequency <= 2.5e9 + 1)
    expected = np.linspace(*edges, len(frequency))[band].max()
    assert figures["s22_max_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)


def test_sweep_without_centre_point_fails():
    frequency = np.linspace(0.1e9, 10e9, 100)
    s = np.broadcast_to(pi_network_s(37.35, 150.48, 150.48), (len(frequency), 2, 2)).copy()
    with pytest.raises(SpiceDataError):
        sparams.sparams_figures(sparams.network_from_runs(frequency, port_records(s)))


def test_short_sweep_fails():
    frequency = np.linspace(1e9, 5e9, 401)
    s = np.broadcast_to(pi_network_s(37.35, 150.48, 150.48), (len(frequency), 2, 2)).copy()
    with pytest.raises(SpiceDataError):
        sparams.sparams_figures(sparams.network_from_runs(frequency, port_records(s)))


def run_deck(tmp_path, series, shunt_in, shunt_out):
    deck = tmp_path / "pads.sp"
    deck.write_text(DECK.read_text().replace(
        ".param rseries=37.35 rshunt_in=150.48 rshunt_out=150.48",
        f".param rseries={series} rshunt_in={shunt_in} rshunt_out={shunt_out}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return subprocess.run([sys.executable, "-m", "frontend.sparams"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120, env=env_with(tmp_path))


def env_with(folder):
    env = dict(os.environ)
    env["SIGNOFF_DIR"] = str(folder)
    return env


def figures_from(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


@pytest.mark.parametrize("resistors", [(37.35, 150.48, 150.48), (80.0, 300.0, 120.0)])
def test_bench_format_through_ngspice(tmp_path, resistors):
    result = run_deck(tmp_path, *resistors)
    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    s = pi_network_s(*resistors)
    assert figures["s21_db"] == pytest.approx(20 * np.log10(abs(s[1, 0])), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(abs(s[0, 0])), abs=1e-2)
    assert figures["mu_min"] == pytest.approx(mu_of(s), rel=1e-4)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(abs(s[1, 1])), abs=1e-2)


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "frontend.sparams"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env=env_with(tmp_path))
    assert result.returncode != 0
    assert "error" in result.stderr


def test_real_columns_fail(tmp_path):
    for name in sparams.RUN_FILES:
        (tmp_path / name).write_text(
            " frequency v(rfin) i(vprobe_in) v(rfout) i(vprobe_out)\n"
            " 1e8 1 0.01 0.5 0.01\n 2e8 1 0.01 0.5 0.01\n")
    with pytest.raises(SpiceDataError):
        sparams.read_runs(str(tmp_path))
