import numpy as np
import pytest

from frontend import paths
from frontend.paths import path_figures, read_runs
from frontend.spicedata import SpiceDataError

OMEGA = 2 * np.pi * paths.TONE_HZ
UNIT = 35e-15
CELL = UNIT + paths.WIRE_PER_UNIT_FF * 1e-15
FREQUENCY = (2.40e9, 2.45e9, 2.50e9)


def lumped_runs(s21=6.0 * np.exp(-1.9j), switch_a_ohms=0.0, switch_t=1.0, switch_b=1.0, shunt_pf=paths.SHUNT_PF,
                din_a_pf=0.9, din_b_pf=0.9, tone_a=0.8 - 0.2j, tone_b=0.78 - 0.25j):
    """Node phasors of a lumped model of the three paths at 2.45 GHz."""
    c_a, c_t, c_b1, c_b2 = (count * CELL for count in (paths.UNITS_A, paths.UNITS_T, paths.UNITS_B1, paths.UNITS_B2))

    current = tone_a / (switch_a_ohms + 1 / (1j * OMEGA * c_a))
    rfout = s21 * paths.NORTON_OHMS * current
    t = switch_t * rfout
    run_a = {"v(tone)": tone_a, "v(rfout)": rfout, "v(xdut.xinject.t)": t,
             "v(xdut.din)": t * c_t / (din_a_pf * 1e-12), "i(vunit)": -1j * OMEGA * UNIT}

    share_b = c_b2 / (din_b_pf * 1e-12)
    n = tone_b * c_b1 / (c_b1 + shunt_pf * 1e-12 + c_b2 * (1 - share_b))
    m = switch_b * n
    run_b = {"v(tone)": tone_b, "v(xdut.xinject.n)": n, "v(xdut.xinject.m)": m, "v(xdut.din)": m * share_b}
    return {"a": run_a, "s21": {"v(port2)": s21 / 2}, "b": run_b}


def test_ideal_paths_read_zero():
    figures = path_figures(lumped_runs(tone_b=0.8 - 0.2j))
    for name in ("path_a_db", "path_t_db", "path_b_db", "din_db", "ratio_db", "switch_b_db"):
        assert figures[name] == pytest.approx(0.0, abs=1e-9), name
    assert figures["unit_ff"] == pytest.approx(35.0)
    assert figures["s21_test_db"] == pytest.approx(20 * np.log10(6.0))
    assert figures["n_shunt_pf"] == pytest.approx(paths.SHUNT_PF)


def test_series_switch_on_path_a():
    figures = path_figures(lumped_runs(switch_a_ohms=80.0))
    reactance = 1 / (OMEGA * paths.UNITS_A * CELL)
    assert figures["path_a_db"] == pytest.approx(-10 * np.log10(1 + (80.0 / reactance) ** 2), abs=1e-9)


def test_divider_shunt_off_its_tt_value():
    figures = path_figures(lumped_runs(shunt_pf=paths.SHUNT_PF * 1.05))
    c_b1, c_b2 = paths.UNITS_B1 * CELL, paths.UNITS_B2 * CELL
    branch = c_b2 * (1 - c_b2 / 0.9e-12)
    ideal = c_b1 + paths.SHUNT_PF * 1e-12 + branch
    moved = c_b1 + 1.05 * paths.SHUNT_PF * 1e-12 + branch
    assert figures["path_b_db"] == pytest.approx(20 * np.log10(ideal / moved), abs=1e-9)
    assert figures["n_shunt_pf"] == pytest.approx(1.05 * paths.SHUNT_PF)


def test_ratio_is_the_sum_of_its_terms():
    figures = path_figures(lumped_runs(switch_a_ohms=50.0, switch_t=0.97 * np.exp(0.1j), switch_b=0.99,
                                       shunt_pf=1.43, din_a_pf=0.91, din_b_pf=0.88))
    total = sum(figures[name] for name in ("path_a_db", "path_t_db", "tone_db", "din_db")) - figures["path_b_db"]
    assert figures["ratio_db"] == pytest.approx(total, abs=1e-9)
    assert figures["path_t_db"] == pytest.approx(20 * np.log10(0.97), abs=1e-9)
    assert figures["switch_b_db"] == pytest.approx(20 * np.log10(0.99), abs=1e-9)
    assert figures["din_db"] == pytest.approx(20 * np.log10(0.88 / 0.91), abs=1e-9)


def write_runs(folder, runs):
    for key, (name, names) in paths.RUN_FILES.items():
        header = ["frequency"] + [column for vector in names for column in (vector, vector)]
        lines = [" " + " ".join(header)]
        for hz in FREQUENCY:
            values = [hz]
            for vector in names:
                value = runs[key][vector]
                values += [value.real, value.imag]
            lines.append(" " + " ".join(f"{value:.12e}" for value in values))
        (folder / name).write_text("\n".join(lines) + "\n")


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, lumped_runs(switch_t=0.98))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    paths.main([])
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["path_t_db"]) == pytest.approx(20 * np.log10(0.98), abs=1e-6)
    assert float(values["path_a_db"]) == pytest.approx(0.0, abs=1e-6)


def test_missing_centre_point_fails(tmp_path):
    write_runs(tmp_path, lumped_runs())
    text = (tmp_path / "paths_b.txt").read_text().replace("2.450000000000e+09", "2.460000000000e+09")
    (tmp_path / "paths_b.txt").write_text(text)
    with pytest.raises(SpiceDataError, match="no point"):
        read_runs(tmp_path)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, lumped_runs())
    (tmp_path / "paths_s21.txt").unlink()
    with pytest.raises(SpiceDataError, match="cannot read"):
        read_runs(tmp_path)


def test_real_vector_fails(tmp_path):
    (tmp_path / "paths_s21.txt").write_text(" frequency v(port2)\n 2.45e9 1.0\n")
    with pytest.raises(SpiceDataError, match="complex"):
        paths.centre_values(tmp_path / "paths_s21.txt", ("v(port2)",))


def test_dead_node_fails():
    runs = lumped_runs()
    runs["b"]["v(xdut.xinject.m)"] = 0j
    with pytest.raises(SpiceDataError, match="zero"):
        path_figures(runs)


def test_unit_out_of_range_fails():
    runs = lumped_runs()
    runs["a"]["i(vunit)"] = 1e-12j
    with pytest.raises(SpiceDataError, match="MIM unit"):
        path_figures(runs)


def test_wiring_left_out_reads_high_on_path_a():
    figures = path_figures(lumped_runs(), wire_ff=0.0)
    assert figures["path_a_db"] == pytest.approx(20 * np.log10(CELL / UNIT), abs=1e-9)


def write_corners(folder, runs_by_corner):
    for corner, runs in runs_by_corner.items():
        (folder / corner).mkdir()
        write_runs(folder / corner, runs)


def test_corner_table_moves_against_tt(tmp_path):
    write_corners(tmp_path, {"tt": lumped_runs(switch_t=0.99), "slow_hot": lumped_runs(switch_t=0.95),
                             "slow_cold": lumped_runs(switch_t=0.98), "fast_cold": lumped_runs(switch_t=1.0)})
    figures, moves, spreads = paths.corner_table(tmp_path)
    assert moves["slow_hot"]["path_t_db"] == pytest.approx(20 * np.log10(0.95 / 0.99), abs=1e-6)
    assert moves["fast_cold"]["path_t_db"] == pytest.approx(20 * np.log10(1.0 / 0.99), abs=1e-6)
    assert moves["tt"]["path_t_db"] == 0.0
    assert spreads["path_t_db"] == pytest.approx(20 * np.log10(1.0 / 0.95), abs=1e-6)
    assert spreads["path_a_db"] == pytest.approx(0.0, abs=1e-6)
    table = paths.render(figures, moves, spreads)
    assert "| slow_hot - tt |" in table and "| spread |" in table


def test_corner_spread_takes_either_order(tmp_path):
    write_corners(tmp_path, {"tt": lumped_runs(switch_a_ohms=20.0), "slow_hot": lumped_runs(switch_a_ohms=0.0),
                             "slow_cold": lumped_runs(switch_a_ohms=10.0), "fast_cold": lumped_runs(switch_a_ohms=60.0)})
    _, moves, spreads = paths.corner_table(tmp_path)
    reactance = 1 / (OMEGA * paths.UNITS_A * CELL)
    loss = lambda ohms: -10 * np.log10(1 + (ohms / reactance) ** 2)
    assert spreads["path_a_db"] == pytest.approx(loss(0.0) - loss(60.0), abs=1e-6)
    assert moves["slow_hot"]["path_a_db"] > 0 > moves["fast_cold"]["path_a_db"]


def test_corner_table_needs_every_corner(tmp_path):
    write_corners(tmp_path, {"tt": lumped_runs(), "slow_hot": lumped_runs(), "fast_cold": lumped_runs()})
    with pytest.raises(SpiceDataError, match="slow_cold"):
        paths.corner_table(tmp_path)


def test_main_prints_the_corner_table(tmp_path, capsys):
    write_corners(tmp_path, {corner: lumped_runs() for corner in paths.CORNERS})
    paths.main(["--corners", str(tmp_path)])
    assert "| fast_cold - tt |" in capsys.readouterr().out
