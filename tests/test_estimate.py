import re
from pathlib import Path

import numpy as np
import pytest

from frontend import estimate
from frontend.estimate import estimate_db, readings, s21_db, settled
from frontend.spicedata import SpiceDataError, read_table

ROOT = Path(__file__).resolve().parents[1]
STEP = 50e-12
READING_STEP = 20e-12


HOLD = 350e-9
FULL = estimate.FULL_AMPLITUDE_V
LOW = estimate.LOW_AMPLITUDE_V


def write_ports(folder, gain_db, test_gain_db=None):
    test_gain_db = gain_db - 0.6 if test_gain_db is None else test_gain_db
    for prefix, gain in (("estimate", gain_db), ("estimate_test", test_gain_db)):
        s21 = 10 ** (gain / 20) * np.exp(-2.1j)
        s11, s12, s22 = 0.2 + 0.1j, 0.01, -0.3j
        frequency = [2.4e9, 2.45e9, 2.5e9]
        drives = {
            f"{prefix}_port1.txt": ((1 + s11) / 2, s21 / 2),
            f"{prefix}_port2.txt": (s12 / 2, (1 + s22) / 2),
        }
        for name, (port1, port2) in drives.items():
            lines = [" frequency v(port1) v(port1) v(port2) v(port2)"]
            for f in frequency:
                lines.append(f" {f:.8e} {port1.real:.8e} {port1.imag:.8e} {port2.real:.8e} {port2.imag:.8e}")
            (folder / name).write_text("\n".join(lines) + "\n")


def tran_table(offset, va, vb, va_low=None, vb_low=None, test_rise=20e-9, hold=HOLD, stop=None, drift=0.0,
               tau=0.0, tau_b=None, offset_tail=0.0, ripple=0.0, edges=None):
    """Five holds as the bench takes them: offset, A, A low, B low, B."""
    va_low = offset + (va - offset) / 10 if va_low is None else va_low
    vb_low = offset + (vb - offset) / 10 if vb_low is None else vb_low
    tone_start, low_start, enable_fall, full_again, end = edges or [test_rise + k * hold for k in range(1, 6)]
    stop = end if stop is None else stop
    time = np.arange(0, stop + STEP / 2, STEP)
    test = np.where(time > test_rise, 1.8, 0.0)
    enable = np.where(time > enable_fall, 0.0, 1.8)
    level = np.select([time <= tone_start, time <= low_start, time <= full_again], [0.0, FULL, LOW], FULL)
    reading = np.select([time <= test_rise, time <= tone_start, time <= low_start, time <= enable_fall,
                         time <= full_again], [0.0, offset, va, va_low, vb_low], vb)
    tau_b = tau if tau_b is None else tau_b
    for edge, step, constant in ((tone_start, va - offset, tau), (low_start, va_low - va, tau),
                                 (enable_fall, vb_low - va_low, tau_b), (full_again, vb - vb_low, tau_b)):
        if constant > 0:
            after = time > edge
            reading[after] -= step * np.exp(-(time[after] - edge) / constant)
    if offset_tail:
        after = (time > test_rise) & (time <= tone_start)
        reading[after] += offset_tail * np.exp(-(time[after] - test_rise) / 30e-9)
    reading = reading + drift * time + ripple * np.sin(2 * np.pi * 2.45e9 * time)
    detref = np.full_like(time, 0.45)
    return {"time": time, "v(test)": test, "v(en)": enable, "v(level)": level,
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
        readings(tran_table(0.0, 12e-3, 9e-3, stop=1600e-9))


def test_short_offset_hold_fails():
    with pytest.raises(SpiceDataError, match="offset is held"):
        readings(tran_table(0.0, 12e-3, 9e-3, edges=[220e-9, 570e-9, 920e-9, 1270e-9, 1620e-9]))


def test_short_low_hold_fails():
    with pytest.raises(SpiceDataError, match="low level is held"):
        readings(tran_table(0.0, 12e-3, 9e-3, edges=[370e-9, 720e-9, 920e-9, 1270e-9, 1620e-9]))


def test_enable_before_low_level_fails():
    with pytest.raises(SpiceDataError):
        readings(tran_table(0.0, 12e-3, 9e-3, edges=[370e-9, 1080e-9, 1070e-9, 1420e-9, 1770e-9]))


def test_tone_before_test_mode_fails():
    table = tran_table(0.0, 12e-3, 9e-3)
    table["v(level)"] = np.where(table["time"] < 10e-9, 0.05, table["v(level)"])
    with pytest.raises(SpiceDataError, match="tone is on before TEST rises"):
        readings(table)


def test_tone_during_offset_cuts_its_hold():
    table = tran_table(0.0, 12e-3, 9e-3)
    table["v(level)"] = np.where(table["time"] > 200e-9, np.maximum(table["v(level)"], 0.05), 0.0)
    with pytest.raises(SpiceDataError, match="offset is held 180 ns"):
        readings(table)


def test_edges_through_the_envelope_ramps():
    # the envelope crosses 10 mV a sample before it crosses the middle level
    table = tran_table(0.0, 12e-3, 9e-3)
    time, level = table["time"], table["v(level)"]
    for edge, start, end in ((370e-9, 0.0, FULL), (720e-9, FULL, LOW), (1420e-9, LOW, FULL)):
        ramp = (time > edge) & (time < edge + 1e-9)
        level[ramp] = start + (end - start) * (time[ramp] - edge) / 1e-9
    _, _, found = estimate.edges(table)
    assert found[:5] == pytest.approx([20e-9, 370e-9, 720.5e-9, 1070e-9, 1420.5e-9], abs=0.2e-9)


def test_offset_judged_against_reading_a():
    # a 0.2 mV drift over 50 ns is 20% of a 1 mV offset but 1% of a 20 mV reading A
    table = tran_table(1e-3, 20e-3, 18e-3, drift=0.0)
    time = table["time"]
    hold = (time > 20e-9) & (time <= 370e-9)
    table["v(det)"] = table["v(det)"] + np.where(hold, 1.5e3 * np.clip(time - 270e-9, 0, None), 0.0)
    held = estimate.holds(table)
    assert held["offset"] == pytest.approx(1e-3 + 1.5e3 * 75e-9, rel=0.02)
    table["v(det)"] = table["v(det)"] + np.where(hold, 3e3 * np.clip(time - 270e-9, 0, None), 0.0)
    with pytest.raises(SpiceDataError, match="offset still drifts"):
        estimate.holds(table)


def test_settling_known_answer():
    # first-order steps: 1% of the final value after tau ln(step / (1% of final))
    held = estimate.holds(tran_table(0.0, 20e-3, 10e-3, tau=20e-9, ripple=0.05e-3))
    assert held["va"] == pytest.approx(20e-3, rel=1e-3)
    assert held["vb"] == pytest.approx(10e-3, rel=1e-3)
    assert held["va_low"] == pytest.approx(2e-3, rel=1e-3)
    assert held["vb_low"] == pytest.approx(1e-3, rel=1e-3)
    # ripple averaging over 10 periods delays the crossing by about 2 ns
    assert 1e9 * held["settle_a"] == pytest.approx(20 * np.log(100), abs=3)
    assert 1e9 * held["settle_a_low"] == pytest.approx(20 * np.log(18e-3 / 0.02e-3), abs=3)
    assert 1e9 * held["settle_b_low"] == pytest.approx(20 * np.log(1e-3 / 0.01e-3), abs=3)
    assert 1e9 * held["settle_b"] == pytest.approx(20 * np.log(9e-3 / 0.1e-3), abs=3)


def test_offset_settling_uses_reading_a_band():
    # a 2 mV tail settles to 1% of a 20 mV reading A in 30 ns ln 10
    held = estimate.holds(tran_table(0.0, 20e-3, 15e-3, offset_tail=2e-3))
    assert 1e9 * held["settle_offset"] == pytest.approx(30 * np.log(10), abs=3)


# A's steps at 40 ns: the step down to the low level is slowest, 18 mV to 1% of
# 2 mV. B's steps at 40 ns: B low from 2 to 1 mV and B from 1 to 10 mV, each
# to 1% of its own level.
@pytest.mark.parametrize("tau_a, tau_b, slowest, expected_ns", [
    (40e-9, 10e-9, "settle_a_low_ns", 40 * np.log(900)),
    (10e-9, 40e-9, "settle_b_low_ns", 40 * np.log(100)),
])
def test_slowest_settling_either_way(tmp_path, monkeypatch, capsys, tau_a, tau_b, slowest, expected_ns):
    write_ports(tmp_path, 13.0)
    write_tran(tmp_path, tran_table(0.0, 20e-3, 10e-3, tau=tau_a, tau_b=tau_b))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    estimate.main()
    values = figures(capsys.readouterr().out)
    names = ("settle_offset_ns", "settle_a_ns", "settle_a_low_ns", "settle_b_low_ns", "settle_b_ns")
    assert values["settle_ns"] == max(values[name] for name in names)
    assert values["settle_ns"] == pytest.approx(values[slowest], abs=6)
    assert values[slowest] == pytest.approx(expected_ns, abs=10)


def test_reading_outside_band_at_end_fails():
    table = tran_table(0.0, 20e-3, 10e-3)
    time = table["time"]
    table["v(det)"] = table["v(det)"] + np.where((time > 718e-9) & (time <= 720e-9), 5e-3, 0.0)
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
    assert values["s21_test_db"] == pytest.approx(10.4, abs=1e-4)


def test_main_prints_the_figures_of_a_folder(tmp_path, monkeypatch, capsys):
    write_ports(tmp_path, 11.0)
    write_tran(tmp_path, tran_table(0.3e-3, 12e-3, 9e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    estimate.main()
    lines = capsys.readouterr().out.strip().splitlines()
    found = list(estimate.figures(tmp_path))
    assert lines == [f"{name} = {value:.6g}" for name, value in found]


def test_readings_that_give_no_estimate_come_first(tmp_path):
    write_ports(tmp_path, 11.0)
    write_tran(tmp_path, tran_table(-3e-3, -0.2e-3, -0.1e-3, va_low=-2.5e-3, vb_low=-2.6e-3))
    found = {}
    with pytest.raises(SpiceDataError, match="must be positive"):
        for name, value in estimate.figures(tmp_path):
            found[name] = value
    assert list(found) == ["va_mv", "vb_mv", "offset_mv", "s21_db"]
    assert found["va_mv"] == pytest.approx(-0.2, rel=1e-3)


def test_offset_free_and_low_level_figures(tmp_path, monkeypatch, capsys):
    # 1 mV of offset on A and B of 13 and 10 mV, and at the low level A rising
    # 1.0 mV and B 1.1 mV over it, so the low level reads 1.3 dB under full
    offset, va, vb, va_low, vb_low = 1e-3, 13e-3, 10e-3, 2.0e-3, 2.1e-3
    write_ports(tmp_path, 12.0, test_gain_db=11.3)
    write_tran(tmp_path, tran_table(offset, va, vb, va_low=va_low, vb_low=vb_low))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    estimate.main()
    values = figures(capsys.readouterr().out)
    scale = 20 / estimate.LAW_EXPONENT
    full = estimate.OFFSET_DB + scale * np.log10(12 / 9)
    low = estimate.OFFSET_DB + scale * np.log10(1.0 / 1.1)
    assert values["estimate_offset_free_db"] == pytest.approx(full, abs=1e-4)
    assert values["offset_free_error_db"] == pytest.approx(abs(full - 12.0) + 0.31, abs=1e-4)
    assert values["va_low_mv"] == pytest.approx(2.0, rel=1e-4)
    assert values["vb_low_mv"] == pytest.approx(2.1, rel=1e-4)
    assert values["estimate_low_db"] == pytest.approx(low, abs=1e-4)
    assert values["compression_db"] == pytest.approx(low - full, abs=1e-4)
    assert values["s21_test_db"] == pytest.approx(11.3, abs=1e-4)
    assert values["estimate_db"] == pytest.approx(estimate.OFFSET_DB + scale * np.log10(1.3), abs=1e-4)


def test_low_reading_judged_against_its_rise():
    # 0.05 mV over 50 ns is under 1% of 13 mV but 5% of a 1 mV rise
    table = tran_table(1e-3, 13e-3, 10e-3, va_low=2e-3)
    time = table["time"]
    table["v(det)"] = table["v(det)"] + np.where((time > 720e-9) & (time <= 1070e-9),
                                                 1e3 * np.clip(time - 970e-9, 0, None), 0.0)
    with pytest.raises(SpiceDataError, match="reading A at the low level still drifts"):
        estimate.holds(table)


def test_low_reading_under_the_offset_fails(tmp_path, monkeypatch):
    write_ports(tmp_path, 12.0)
    write_tran(tmp_path, tran_table(1e-3, 13e-3, 10e-3, va_low=0.8e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SpiceDataError, match="must be positive"):
        estimate.main()


def test_missing_test_mode_ports_fail(tmp_path, monkeypatch):
    write_ports(tmp_path, 11.0)
    write_tran(tmp_path, tran_table(0.3e-3, 12e-3, 9e-3))
    (tmp_path / "estimate_test_port2.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        estimate.main_guard(estimate.main)
    assert exit_info.value.code != 0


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


# deck schedule

BENCHES = ROOT / "benches"
UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def spice_time(text):
    return float(text[:-1]) * UNITS[text[-1]]


def transients(name):
    return re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", (BENCHES / f"{name}.sp").read_text(), re.M)


@pytest.mark.parametrize("name", ["estimate", "detector_law", "function"])
def test_readings_share_the_converged_step(name):
    runs = transients(name)
    assert runs
    assert [spice_time(largest) for _, _, largest in runs] == pytest.approx([READING_STEP] * len(runs))


def test_holds_match_the_deck():
    deck = (BENCHES / "estimate.sp").read_text()

    def param(name):
        return re.search(rf"^\.param {name}=(\S+)$", deck, re.M).group(1)

    hold = spice_time(param("hold"))
    assert hold == pytest.approx(estimate.HOLD_S)
    (run,) = transients("estimate")
    assert spice_time(run[1]) == pytest.approx(20e-9 + 5 * hold)

    full, low = float(param("tone_amplitude")), float(param("low_amplitude"))
    assert (full, low) == pytest.approx((estimate.FULL_AMPLITUDE_V, estimate.LOW_AMPLITUDE_V))
    assert 20 * np.log10(full / low) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("name", ["estimate", "detector_law"])
def test_readings_take_the_tight_tolerance(name):
    options = re.findall(r"^\.options (.*)$", (BENCHES / f"{name}.sp").read_text(), re.M)
    settings = dict(item.partition("=")[::2] for line in options for item in line.split())
    assert float(settings["reltol"]) <= 1e-4
