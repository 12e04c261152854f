import numpy as np
import pytest

from frontend.signals import NotSettledError, settle_time, tone_phasor, window_mean
from frontend.spicedata import SpiceDataError

STEP = 10e-12


def grid(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def test_tone_amplitude_and_phase():
    time = grid(200e-9)
    values = 0.3 * np.cos(2 * np.pi * 2.45e9 * time - 0.5) + 0.05 * np.cos(2 * np.pi * 2.47e9 * time)
    phasor = tone_phasor(time, values, 2.45e9, 50e-9, 200e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(-0.5, abs=5e-3)


def test_tone_needs_uniform_grid():
    time = np.sort(np.random.default_rng(1).uniform(0, 100e-9, 5000))
    with pytest.raises(SpiceDataError):
        tone_phasor(time, np.sin(time), 2.45e9, 0, 100e-9)


def test_settle_time_of_exponential():
    time = grid(1e-6)
    edge, tau = 100e-9, 20e-9
    values = np.where(time < edge, 0.0, 0.04 * (1 - np.exp(-(time - edge) / tau)))
    # 1% band of a first-order step: tau * ln(100)
    assert settle_time(time, values, edge, 1e-6) == pytest.approx(tau * np.log(100), rel=0.01)


def test_settle_time_falling_step():
    time = grid(1e-6)
    edge, tau = 200e-9, 30e-9
    values = np.where(time < edge, 0.08, 0.04 + 0.04 * np.exp(-(time - edge) / tau))
    assert settle_time(time, values, edge, 1e-6) == pytest.approx(tau * np.log(100), rel=0.01)


def test_slow_tail_counts_in_full():
    # a 5% tail with a 300 ns constant reaches 1% at 300 ns * ln 5 within a 1 us hold
    time = grid(1.1e-6)
    edge = 100e-9
    values = np.where(time < edge, 0.0, 0.04 * (1 - 0.05 * np.exp(-(time - edge) / 300e-9)))
    # the final value still carries 0.18% of tail, so the band is reached a little early
    assert 400e-9 < settle_time(time, values, edge, 1.1e-6) < 300e-9 * np.log(5)


def test_ramp_still_moving_fails():
    time = grid(600e-9)
    values = 0.04 + 1e4 * time
    with pytest.raises(NotSettledError):
        settle_time(time, values, 100e-9, 600e-9)


def test_ripple_is_averaged():
    time = grid(600e-9)
    values = 0.04 + 0.004 * np.sin(2 * np.pi * 2.45e9 * time)
    assert settle_time(time, values, 100e-9, 600e-9, ripple_span=5 / 2.45e9) < 5e-9
    # unaveraged, a 10% ripple never settles into a 1% band
    assert settle_time(time, values, 100e-9, 600e-9) > 400e-9


def test_window_outside_record_fails():
    time = grid(100e-9)
    with pytest.raises(SpiceDataError):
        window_mean(time, time, 50e-9, 200e-9)
