import math
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "coil_q.sp"
OMEGA = 2 * math.pi * 2.45e9
Q_TARGET = {-20: 11.5, 27: 10.0, 120: 7.0}


def run_coil(tmp_path, henry, tempco=None):
    text = DECK.read_text().replace(".param ind=5n", f".param ind={henry:g}")
    if tempco is not None:
        text = text.replace("coil ind={ind}", f"coil ind={{ind}} tempco={tempco:g}")
    deck = tmp_path / "coil_q.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    quality, capacitance, resistance = {}, {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "ac":
            quality[int(words[1])] = float(words[2])
            capacitance[int(words[1])] = float(words[3])
        elif len(words) == 3 and words[0] == "dc":
            resistance[int(words[1])] = float(words[2])
    assert sorted(quality) == sorted(Q_TARGET), result.stdout
    assert sorted(resistance) == sorted(Q_TARGET), result.stdout
    return quality, capacitance, resistance


@pytest.mark.parametrize("henry", [2e-9, 12e-9])
def test_q_at_three_temperatures(tmp_path, henry):
    quality, _, _ = run_coil(tmp_path, henry)
    for celsius, target in Q_TARGET.items():
        assert quality[celsius] == pytest.approx(target, rel=0.02), celsius


@pytest.mark.parametrize("henry", [2e-9, 12e-9])
def test_dc_resistance_at_27c(tmp_path, henry):
    _, _, resistance = run_coil(tmp_path, henry)
    assert resistance[27] == pytest.approx(OMEGA * henry / 20, rel=1e-3)
    # the series resistor follows the loss, so it is larger hot than cold
    assert resistance[-20] < resistance[27] < resistance[120]


def test_end_capacitance_is_5ff_per_nh(tmp_path):
    _, capacitance, _ = run_coil(tmp_path, 12e-9)
    assert capacitance[27] == pytest.approx(60e-15, rel=0.01)


def test_frozen_coil_holds_its_27c_q(tmp_path):
    quality, _, resistance = run_coil(tmp_path, 12e-9, tempco=0)
    for celsius in Q_TARGET:
        assert quality[celsius] == pytest.approx(10.0, rel=0.005), celsius
        assert resistance[celsius] == pytest.approx(OMEGA * 12e-9 / 20, rel=1e-3), celsius


def test_half_tempco_lands_between(tmp_path):
    quality, _, _ = run_coil(tmp_path, 12e-9, tempco=0.5)
    assert 7.0 < quality[120] < 10.0 < quality[-20] < 11.5
