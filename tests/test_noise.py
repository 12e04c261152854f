import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from frontend import noise
from frontend.spicedata import SpiceDataError, read_table

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "noise_pad.sp"
KT0R = 4 * noise.BOLTZMANN * 290.0 * 50.0


def pad_loss(series, shunt, z0=50.0):
    """Available-power loss of a symmetric resistive pi pad between z0 ports."""
    y = 1 / shunt
    a = d = 1 + series * y
    b = series
    c = 2 * y + series * y * y
    s21 = 2 / (a + b / z0 + c * z0 + d)
    return 1 / abs(s21) ** 2


def test_noise_factor_of_a_known_density():
    # a density of sqrt(4kT0R) doubles the noise power: F = 2, 3.01 dB
    assert noise.noise_factor(math.sqrt(KT0R)) == pytest.approx(2.0, rel=1e-12)
    assert noise.noise_factor(0.0) == 1.0
    assert 10 * math.log10(noise.noise_factor(math.sqrt(3 * KT0R))) == pytest.approx(6.0206, abs=1e-4)


def write_spectrum(path, frequency, density):
    lines = [" frequency inoise_spectrum onoise_spectrum"]
    lines += [f" {f:.8e} {d:.8e} {d / 2:.8e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("rising", [True, False])
def test_worst_over_band_in_both_orders(tmp_path, rising):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    factor = np.linspace(1.5, 3.0, len(frequency))
    if not rising:
        factor = factor[::-1]
    path = tmp_path / noise.TABLE
    write_spectrum(path, frequency, np.sqrt((factor - 1) * KT0R))
    figures = noise.noise_figures(read_table(path), str(path))
    band = (frequency >= 2.4e9 - 1) & (frequency <= 2.5e9 + 1)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(factor[band].max()), abs=1e-6)
    assert figures["nf_min_db"] == pytest.approx(10 * np.log10(factor[band].min()), abs=1e-6)


def test_band_not_covered_fails(tmp_path):
    path = tmp_path / noise.TABLE
    write_spectrum(path, np.linspace(2.3e9, 2.45e9, 16), np.full(16, 1e-9))
    with pytest.raises(SpiceDataError):
        noise.noise_figures(read_table(path), str(path))


def test_negative_density_fails():
    with pytest.raises(SpiceDataError):
        noise.noise_factor(np.array([1e-9, -1e-9]))


def run_pad(tmp_path, celsius):
    deck = tmp_path / "pad.sp"
    deck.write_text(DECK.read_text().replace(".options temp=16.85", f".options temp={celsius}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "frontend.noise"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=env)


def figure(stdout, name):
    for line in stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed: {stdout}")


@pytest.mark.parametrize("celsius", [16.85, 120.0])
def test_matched_pad_through_ngspice(tmp_path, celsius):
    # a lossy pad at T has F = 1 + (L - 1) T / 290 K, with the source counted at 290 K
    loss = pad_loss(37.35, 150.48)
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290.0)
    result = run_pad(tmp_path, celsius)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "nf_max_db") == pytest.approx(expected, abs=0.01)


def test_missing_table_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "frontend.noise"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env=env)
    assert result.returncode != 0
    assert "error" in result.stderr
