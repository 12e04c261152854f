import re
from pathlib import Path

import numpy as np
import pytest

from frontend import function
from frontend.spicedata import SpiceDataError

ROOT = Path(__file__).resolve().parents[1]
STEP = 20e-12


def test_schedule_matches_deck():
    deck = (ROOT / "benches" / "function.sp").read_text()
    units = {"n": 1e-9, "u": 1e-6}
    for name, value in function.SCHEDULE.items():
        match = re.search(rf"^\.param {name} = ([0-9.]+)([nu])$", deck, re.M)
        assert match, name
        assert float(match.group(1)) * units[match.group(2)] == pytest.approx(value)


def synthetic_record(gain_db=12.0, reading_a=0.045, reading_b=0.040, tau=20e-9):
    time = np.arange(0, function.SCHEDULE["t_stop"] + STEP / 2, STEP)
    amplitude = 0.010 * 10 ** (gain_db / 20)
    rfout = amplitude * np.sin(2 * np.pi * function.FREQUENCY * time)
    schedule = function.SCHEDULE
    levels = [(schedule["t_a1"], reading_a), (schedule["t_b1"], reading_b), (schedule["t_a2"], reading_a),
              (schedule["t_off1"], 0.0), (schedule["t_b0"], reading_b), (schedule["t_off2"], 0.0),
              (schedule["t_a0"], reading_a)]
    reading = np.zeros_like(time)
    for edge, level in levels:
        previous = reading[np.searchsorted(time, edge) - 1]
        after = time >= edge
        reading[after] = level + (previous - level) * np.exp(-(time[after] - edge) / tau)
    idd = 3.9e-3 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 50e-9))
    ones = np.ones_like(time)
    return {"time": time, "v(rfout)": rfout, "reading": reading, "idd": idd,
            "v(xdut.vg1)": 0.8 * ones, "v(xdut.din)": 0.7 * ones}


def test_known_record():
    figures = function.figures_from_table(synthetic_record(gain_db=12.0, tau=20e-9))
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.05)
    assert figures["startup_ns"] == pytest.approx(50 * np.log(100), rel=0.05)
    # each reading is a first-order step, 1% after tau ln 100; ripple averaging adds about 4 ns
    assert figures["settle_ns"] == pytest.approx(20 * np.log(100), abs=6)
    assert figures["reading_a1_mv"] == pytest.approx(45, rel=1e-3)
    assert figures["reading_b1_mv"] == pytest.approx(40, rel=1e-3)
    assert figures["vg1_off_v"] == pytest.approx(0.8)


def test_slowest_reading_is_taken_either_way():
    fast_a = function.reading_figures(*_reading(0.045, 0.040))
    slow_a = function.reading_figures(*_reading(0.040, 0.045))
    assert fast_a["settle_ns"] == pytest.approx(slow_a["settle_ns"], rel=0.1)
    assert fast_a["settle_ns"] == max(fast_a[f"settle_{name}_ns"] for name in function.READINGS)


def _reading(level_a, level_b):
    record = synthetic_record(reading_a=level_a, reading_b=level_b)
    return record["time"], record["reading"]


def test_gain_is_not_doubled():
    record = synthetic_record(gain_db=6.0)
    record["v(rfout)"] = record["v(rfout)"] * 2
    assert function.figures_from_table(record)["gain_db"] == pytest.approx(12.0, abs=0.05)


def test_missing_column_fails():
    record = synthetic_record()
    del record["idd"]
    with pytest.raises(SpiceDataError):
        function.figures_from_table(record)


def test_rf_burst_does_not_count_as_start_up():
    record = synthetic_record()
    burst = (record["time"] > function.SCHEDULE["t_rf"]) & (record["time"] < function.SCHEDULE["t_rf"] + 5e-9)
    record["idd"] = np.where(burst, record["idd"] * 1.05, record["idd"])
    assert function.figures_from_table(record)["startup_ns"] == pytest.approx(50 * np.log(100), rel=0.05)
