import math

import numpy as np
import pytest

from frontend.linearity import iip3_figures, power_dbm
from frontend.spicedata import SpiceDataError

STEP = 5e-12


def cubic_amplifier(gain, a3, tone_amplitude):
    # y = gain x - a3 x^3 gives IIP3 amplitude sqrt(4 gain / (3 a3)) at the input
    time = np.arange(0, 70e-9 + STEP / 2, STEP)
    x = tone_amplitude * (np.cos(2 * np.pi * 2.44e9 * time) + np.cos(2 * np.pi * 2.46e9 * time))
    return time, gain * x - a3 * x**3


def test_cubic_law_gives_known_iip3():
    gain, a3 = 5.0, 200.0
    amplitude = math.sqrt(2 * 50 * 10 ** (-25 / 10) * 1e-3)
    time, output = cubic_amplifier(gain, a3, amplitude)
    expected = power_dbm(math.sqrt(4 * gain / (3 * a3)))
    figures = iip3_figures(time, output)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.3)
    assert figures["gain_two_tone_db"] == pytest.approx(20 * math.log10(gain), abs=0.3)


def test_worse_product_is_kept_either_side():
    time, output = cubic_amplifier(5.0, 200.0, 0.0178)
    for frequency in (2.42e9, 2.48e9):
        lifted = output + 2e-3 * np.cos(2 * np.pi * frequency * time)
        assert iip3_figures(time, lifted)["iip3_dbm"] < iip3_figures(time, output)["iip3_dbm"] - 1


def test_silent_output_fails():
    time = np.arange(0, 70e-9 + STEP / 2, STEP)
    with pytest.raises(SpiceDataError):
        iip3_figures(time, np.zeros_like(time))
