import numpy as np
import pytest

from frontend import detector_law
from frontend.detector_law import law_figures, level_reading
from frontend.spicedata import SpiceDataError

STEP = 50e-12
DETECTOR = detector_law.DETECTOR


def record(tone_v, reading_v, offset_v=0.0, stop=720e-9, tone_start=370e-9, test_rise=20e-9, tau=15e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    test = np.where(time > test_rise, 1.8, 0.0)
    tone = np.where(time > tone_start, tone_v * np.sin(2 * np.pi * 2.45e9 * (time - tone_start)), 0.0)
    reading = np.where(time > test_rise, offset_v, 0.0)
    after = time > tone_start
    reading[after] = reading_v + (offset_v - reading_v) * np.exp(-(time[after] - tone_start) / tau)
    ones = np.ones_like(time)
    detref = 0.45 * ones
    idd = np.where(time > test_rise, 5.0e-3, 4.0e-3)
    return {
        "time": time, "v(test)": test, "v(tone)": tone, "v(det)": detref + reading, "v(detref)": detref,
        f"v({DETECTOR}.supply)": 1.76 * ones,
        f"v({DETECTOR}.pout)": 1.22 * ones, f"v({DETECTOR}.sense)": 0.44 * ones,
        "v(xdut.din)": 0.698 * ones, "v(xdut.vdb)": 0.698 * ones, "idd": idd,
        "load_ohms": 1500 * ones,
    }


def pair(exponent, centre=20e-3, step_db=3.0):
    low_tone, high_tone = 0.15, 0.15 * 10 ** (step_db / 20)
    mid = np.sqrt(low_tone * high_tone)
    low = level_reading(record(low_tone, centre * (low_tone / mid) ** exponent), "low")
    high = level_reading(record(high_tone, centre * (high_tone / mid) ** exponent), "high")
    return low, high


@pytest.mark.parametrize("exponent", [2.0, 1.5])
def test_known_law(exponent):
    figures = law_figures(*pair(exponent, centre=20e-3))
    assert figures["law_exponent"] == pytest.approx(exponent, abs=2e-3)
    assert figures["centre_mv"] == pytest.approx(20.0, rel=2e-3)
    assert figures["level_step_db"] == pytest.approx(3.0, abs=0.01)


def test_levels_in_either_order():
    low, high = pair(2.0)
    assert law_figures(low, high)["law_exponent"] == pytest.approx(2.0, abs=2e-3)
    assert law_figures(high, low)["law_exponent"] == pytest.approx(2.0, abs=2e-3)


def test_bias_figures():
    figures = law_figures(*pair(2.0))
    assert figures["preamp_ua"] == pytest.approx(1e6 * (1.76 - 1.22) / 1500)
    assert figures["test_mode_ua"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["sink_v"] == pytest.approx(0.44)


def test_offset_and_settling():
    low = level_reading(record(0.15, 20e-3, offset_v=0.5e-3, tau=20e-9), "low")
    assert low["offset"] == pytest.approx(0.5e-3, rel=1e-3)
    assert 1e9 * low["settle"] == pytest.approx(20 * np.log(19.5 / 0.2), abs=3)


def test_wrong_level_step_fails():
    with pytest.raises(SpiceDataError, match="dB apart"):
        law_figures(*pair(2.0, step_db=6.0))


def test_negative_reading_fails():
    low = level_reading(record(0.15, -2e-3), "low")
    high = level_reading(record(0.21, 4e-3), "high")
    with pytest.raises(SpiceDataError, match="positive"):
        law_figures(low, high)


def test_drifting_reading_fails():
    table = record(0.15, 20e-3)
    table["v(det)"] = table["v(det)"] + 1e4 * table["time"]
    with pytest.raises(SpiceDataError, match="drifts"):
        level_reading(table, "low")


def test_short_record_fails():
    with pytest.raises(SpiceDataError, match="too short"):
        level_reading(record(0.15, 20e-3, stop=650e-9), "low")


def test_short_offset_hold_fails():
    with pytest.raises(SpiceDataError, match="offset of low is held"):
        level_reading(record(0.15, 20e-3, tone_start=300e-9, stop=650e-9), "low")


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "law_low.txt", record(0.15, 10e-3))
    write(tmp_path / "law_high.txt", record(0.15 * 10 ** 0.15, 20e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    detector_law.main()
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["law_exponent"]) == pytest.approx(2.0, abs=0.01)
    assert float(values["centre_mv"]) == pytest.approx(np.sqrt(200), rel=1e-3)


def test_missing_record_exits(tmp_path, monkeypatch):
    write(tmp_path / "law_low.txt", record(0.15, 10e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        detector_law.main_guard(detector_law.main)
    assert exit_info.value.code != 0


def test_garbled_record_exits(tmp_path, monkeypatch):
    write(tmp_path / "law_low.txt", record(0.15, 10e-3))
    text = (tmp_path / "law_low.txt").read_text().splitlines()
    text[2000] = text[2000].replace(text[2000].split()[3], "x")
    (tmp_path / "law_high.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        detector_law.main_guard(detector_law.main)
    assert exit_info.value.code != 0


def test_record_without_a_column_fails():
    table = record(0.15, 10e-3)
    del table[f"v({DETECTOR}.sense)"]
    low = level_reading(table, "low")
    with pytest.raises(SpiceDataError, match="no column"):
        law_figures(low, level_reading(record(0.21, 20e-3), "high"))
