import numpy as np
import pytest

from frontend import estimate
from frontend.estimate import estimate_db, readings, s21_db, settled
from frontend.spicedata import SpiceDataError, read_table

STEP = 50e-12


def write_ports(folder, gain_db):
    s21 = 10 ** (gain_db / 20) * np.exp(-2.1j)
    s11, s12, s22 = 0.2 + 0.1j, 0.01, -0.3j
    frequency = [2.4e9, 2.45e9, 2.5e9]
    drives = {
        "estimate_port1.txt": ((1 + s11) / 2, s21 / 2),
        "estimate_port2.txt": (s12 / 2, (1 + s22) / 2),
    }
    for name, (port1, port2) in drives.items():
        lines = [" frequency v(port1) v(port1) v(port2) v(port2)"]
        for f in frequency:
            lines.append(f" {f:.8e} {port1.real:.8e} {port1.imag:.8e} {port2.real:.8e} {port2.imag:.8e}")
        (folder / name).write_text("\n".join(lines) + "\n")


def tran_table(offset, va, vb, test_rise=20e-9, tone_start=1020e-9, enable_fall=2020e-9, stop=3020e-9, drift=0.0,
               tau=0.0, tau_b=None, offset_tail=0.0, ripple=0.0):
    time = np.arange(0, stop + STEP / 2, STEP)
    test = np.where(time > test_rise, 1.8, 0.0)
    enable = np.where(time > enable_fall, 0.0, 1.8)
    tone = np.where(time > tone_start, 0.19 * np.sin(2 * np.pi * 2.45e9 * (time - tone_start) + 0.3), 0.0)
    reading = np.select([time <= test_rise, time <= tone_start, time <= enable_fall], [0.0, offset, va], vb)
    tau_b = tau if tau_b is None else tau_b
    for edge, step, constant in ((tone_start, va - offset, tau), (enable_fall, vb - va, tau_b)):
        if constant > 0:
            after = time > edge
            reading[after] -= step * np.exp(-(time[after] - edge) / constant)
    if offset_tail:
        after = (time > test_rise) & (time <= tone_start)
        reading[after] += offset_tail * np.exp(-(time[after] - test_rise) / 30e-9)
    reading = reading + drift * time + ripple * np.sin(2 * np.pi * 2.45e9 * time)
    detref = np.full_like(time, 0.45)
    return {"time": time, "v(test)": test, "v(en)": enable, "v(tone)": tone,
            "v(det)": detref + reading, "v(detref)": detref}


def write_tran(folder, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    text = " " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n"
    (folder / "estimate_tran.txt").write_text(text)


def figures(output):
    values = {}
    for line in output.strip().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_estimate_formula():
    assert estimate_db(0.02, 0.01, offset_db=13.0, law_exponent=2.0) == pytest.approx(13.0 + 10 * np.log10(2))
    assert estimate_db(0.01, 0.02, offset_db=13.0, law_exponent=2.0) == pytest.approx(13.0 - 10 * np.log10(2))
    assert estimate_db(0.01, 0.01, offset_db=13.0, law_exponent=1.5) == pytest.approx(13.0)
    with pytest.raises(SpiceDataError):
        estimate_db(-0.001, 0.01)


def test_s21_from_ports(tmp_path):
    write_ports(tmp_path, 11.5)
    gain = s21_db(read_table(tmp_path / "estimate_port1.txt"), read_table(tmp_path / "estimate_port2.txt"))
    assert gain == pytest.approx(11.5, abs=1e-6)


def test_readings_in_order():
    offset, va, vb = readings(tran_table(0.4e-3, 12e-3, 9e-3))
    assert (offset, va, vb) == pytest.approx((0.4e-3, 12e-3, 9e-3), abs=1e-9)
    offset, va, vb = readings(tran_table(-0.4e-3, 9e-3, 12e-3))
    assert (offset, va, vb) == pytest.approx((-0.4e-3, 9e-3, 12e-3), abs=1e-9)


def test_drifting_reading_fails():
    with pytest.raises(SpiceDataError, match="drifts"):
        readings(tran_table(0.0, 12e-3, 9e-3, drift=4e3))


def test_short_reading_fails():
    with pytest.raises(SpiceDataError, match="too short"):
        readings(tran_table(0.0, 12e-3, 9e-3, stop=2520e-9))


def test_short_offset_hold_fails():
    with pytest.raises(SpiceDataError, match="offset is held"):
        readings(tran_table(0.0, 12e-3, 9e-3, tone_start=520e-9, enable_fall=1520e-9, stop=2520e-9))


def test_enable_before_tone_fails():
    with pytest.raises(SpiceDataError):
        readings(tran_table(0.0, 12e-3, 9e-3, tone_start=2100e-9, enable_fall=2020e-9))


def test_offset_judged_against_reading_a():
    # a 0.2 mV drift over 50 ns is 20% of a 1 mV offset but 1% of a 20 mV reading A
    table = tran_table(1e-3, 20e-3, 18e-3, drift=0.0)
    time = table["time"]
    hold = (time > 20e-9) & (time <= 1020e-9)
    table["v(det)"] = table["v(det)"] + np.where(hold, 1.5e3 * np.clip(time - 920e-9, 0, None), 0.0)
    held = estimate.holds(table)
    assert held["offset"] == pytest.approx(1e-3 + 1.5e3 * 75e-9, rel=0.02)
    table["v(det)"] = table["v(det)"] + np.where(hold, 3e3 * np.clip(time - 920e-9, 0, None), 0.0)
    with pytest.raises(SpiceDataError, match="offset still drifts"):
        estimate.holds(table)


def test_settling_known_answer():
    # first-order steps: 1% of the final value after tau ln(step / (1% of final))
    held = estimate.holds(tran_table(0.0, 20e-3, 10e-3, tau=20e-9, ripple=0.5e-3))
    assert held["va"] == pytest.approx(20e-3, rel=1e-3)
    assert held["vb"] == pytest.approx(10e-3, rel=1e-3)
    # ripple averaging over 10 periods delays the crossing by about 2 ns
    assert 1e9 * held["settle_a"] == pytest.approx(20 * np.log(100), abs=3)
    assert 1e9 * held["settle_b"] == pytest.approx(20 * np.log(10e-3 / 0.1e-3), abs=3)


def test_offset_settling_uses_reading_a_band():
    # a 2 mV tail settles to 1% of a 20 mV reading A in 30 ns ln 10
    held = estimate.holds(tran_table(0.0, 20e-3, 15e-3, offset_tail=2e-3))
    assert 1e9 * held["settle_offset"] == pytest.approx(30 * np.log(10), abs=3)


@pytest.mark.parametrize("tau_a, tau_b", [(40e-9, 10e-9), (10e-9, 40e-9)])
def test_slowest_settling_either_way(tmp_path, monkeypatch, capsys, tau_a, tau_b):
    write_ports(tmp_path, 13.0)
    write_tran(tmp_path, tran_table(0.0, 20e-3, 10e-3, tau=tau_a, tau_b=tau_b))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    estimate.main()
    values = figures(capsys.readouterr().out)
    slow = max(values["settle_a_ns"], values["settle_b_ns"], values["settle_offset_ns"])
    assert values["settle_ns"] == slow
    assert values["settle_ns"] == pytest.approx(40 * np.log(100), abs=4)
    assert min(values["settle_a_ns"], values["settle_b_ns"]) < 60


def test_reading_outside_band_at_end_fails():
    table = tran_table(0.0, 20e-3, 10e-3)
    time = table["time"]
    table["v(det)"] = table["v(det)"] + np.where((time > 2018e-9) & (time <= 2020e-9), 5e-3, 0.0)
    with pytest.raises(SpiceDataError, match="end of its hold"):
        estimate.holds(table)


@pytest.mark.parametrize("va, vb", [(12e-3, 9e-3), (9e-3, 12e-3)])
def test_main_figures(tmp_path, monkeypatch, capsys, va, vb):
    write_ports(tmp_path, 11.0)
    write_tran(tmp_path, tran_table(0.3e-3, va, vb))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    estimate.main()
    values = figures(capsys.readouterr().out)
    expected = estimate.OFFSET_DB + (20 / estimate.LAW_EXPONENT) * np.log10(va / vb)
    assert values["va_mv"] == pytest.approx(va * 1e3, rel=1e-4)
    assert values["vb_mv"] == pytest.approx(vb * 1e3, rel=1e-4)
    assert values["offset_mv"] == pytest.approx(0.3, rel=1e-3)
    assert values["s21_db"] == pytest.approx(11.0, abs=1e-4)
    assert values["estimate_db"] == pytest.approx(expected, abs=1e-4)
    assert values["error_db"] == pytest.approx(abs(expected - 11.0) + 0.31, abs=1e-4)


def test_missing_input_exits(tmp_path, monkeypatch):
    write_ports(tmp_path, 11.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        estimate.main_guard(estimate.main)
    assert exit_info.value.code != 0


def test_garbled_input_exits(tmp_path, monkeypatch):
    write_ports(tmp_path, 11.0)
    garbled = (pytest.importorskip("pathlib").Path(__file__).parent / "cases" / "estimate_tran_garbled.txt").read_text()
    (tmp_path / "estimate_tran.txt").write_text(garbled)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        estimate.main_guard(estimate.main)
    assert exit_info.value.code != 0


def test_settled_window():
    time = np.arange(0, 1.1e-6, STEP)
    reading = 0.01 * (1 - np.exp(-time / 10e-9))
    assert settled(time, reading, 0.0, 1.1e-6, "reading") == pytest.approx(0.01, rel=1e-6)
