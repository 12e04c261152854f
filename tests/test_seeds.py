import os
import stat
from pathlib import Path

import pytest

from frontend import seeds
from frontend.spicedata import SpiceDataError
from test_estimate import tran_table, write_ports, write_tran

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# a header that signoff wrote for sample 1 at tt, and the lines after .endc of its own estimate deck there
HEADER = (CASES / "seeds_header.spice").read_text()
DECK_END = (CASES / "seeds_deck_end.spice").read_text().splitlines()


def test_samples_run_the_listed_seeds_in_order():
    assert [seeds.seed_for(str(sample)) for sample in range(1, len(seeds.SEEDS) + 1)] == list(seeds.SEEDS)
    assert seeds.seed_for("2", (1, 2)) == 2


@pytest.mark.parametrize("sample", ["", "0", str(len(seeds.SEEDS) + 1), "one"])
def test_sample_without_a_seed_fails(sample):
    with pytest.raises(SpiceDataError):
        seeds.seed_for(sample)


def test_header_takes_the_seed():
    seeded = seeds.seeded_header(HEADER, 98)
    assert ".option seed=98 \n" in seeded
    assert ".option seed=1 " not in seeded
    assert seeded.replace("seed=98", "seed=1") == HEADER


def test_header_without_mismatch_fails():
    with pytest.raises(SpiceDataError, match="mismatch off"):
        seeds.seeded_header(HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), 17)


def test_header_with_two_seed_lines_fails():
    with pytest.raises(SpiceDataError, match="2 seed lines"):
        seeds.seeded_header(HEADER + ".option seed=4\n", 17)


def test_deck_ends_as_signoffs_own():
    assert seeds.repeated_parameters(HEADER) == DECK_END


def test_deck_includes_the_seeded_header_and_the_levels():
    deck = seeds.seeded_deck("/run/header.spice", seeds.seeded_header(HEADER, 25), "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* gain estimate")
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          f".include {ROOT / 'circuits' / 'front_end.spice'}"]
    assert "benches/top.inc" not in deck
    end = lines.index(".endc")
    assert lines[end + 1:] == DECK_END + [".end"]


def fake_ngspice(folder, script):
    """An ngspice on PATH that runs script in the run folder."""
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """The environment that signoff gives sample 3 of the row."""
    run = tmp_path / "tt_sample_3"
    run.mkdir()
    (run / "header.spice").write_text(HEADER.replace("seed=1", "seed=3"))
    (run / "cells.spice").write_text("* cells\n")
    startup = tmp_path / "spice"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set ngbehavior=hsa\n")
    tables = tmp_path / "tables"
    tables.mkdir()
    write_ports(tables, 15.5)
    write_tran(tables, tran_table(-2.6e-3, 13e-3, 6e-3))
    for name, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", run / "header.spice"),
                        ("SIGNOFF_NETLIST", run / "cells.spice"), ("SIGNOFF_SEED", "3"),
                        ("SPICE_USERINIT_DIR", startup), ("TABLES", tables)):
        monkeypatch.setenv(name, str(value))
    return run


def use_ngspice(tmp_path, monkeypatch, script):
    folder = fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_command_prints_the_seeds_figures(signoff_run, tmp_path, monkeypatch, capsys):
    use_ngspice(tmp_path, monkeypatch, 'cp "$TABLES"/*.txt .\necho "No. of Data Rows : 3"\n')
    seeds.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert list(printed) == ["seed"] + list(seeds.FIGURES)
    assert printed["seed"] == str(seeds.SEEDS[2])
    assert float(printed["offset_mv"]) == pytest.approx(-2.6, rel=1e-3)
    folder = signoff_run / f"seed_{seeds.SEEDS[2]}"
    assert f".option seed={seeds.SEEDS[2]}" in (folder / "header.spice").read_text()
    assert (folder / "estimate.sp").read_text().splitlines()[-1] == ".end"


def test_listed_seeds_override_the_list(signoff_run, tmp_path, monkeypatch, capsys):
    use_ngspice(tmp_path, monkeypatch, 'cp "$TABLES"/*.txt .\n')
    seeds.main(["1", "2", "3"])
    assert capsys.readouterr().out.startswith("seed = 3\n")
    assert (signoff_run / "seed_3").is_dir()


@pytest.mark.parametrize("script", [
    'cp "$TABLES"/*.txt .\necho "Error: unknown subckt: front_end"\n',
    'cp "$TABLES"/*.txt .\nexit 1\n',
    'cp "$TABLES"/estimate_port*.txt .\n',
    'cp "$TABLES"/*.txt .\necho "v(port1) 1 2" > estimate_port1.txt\n',
])
def test_failed_run_exits_non_zero(signoff_run, tmp_path, monkeypatch, capsys, script):
    use_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(SystemExit) as exit_info:
        seeds.main_guard(lambda: seeds.main([]))
    assert exit_info.value.code != 0
    assert "error_db" not in capsys.readouterr().out


def test_readings_without_an_estimate_are_printed_and_fail(signoff_run, tmp_path, monkeypatch, capsys):
    tables = tmp_path / "negative"
    tables.mkdir()
    write_ports(tables, 11.8)
    write_tran(tables, tran_table(-2.8e-3, -0.18e-3, -0.09e-3, va_low=-2.5e-3, vb_low=-2.6e-3))
    monkeypatch.setenv("TABLES", str(tables))
    use_ngspice(tmp_path, monkeypatch, 'cp "$TABLES"/*.txt .\n')
    with pytest.raises(SystemExit) as exit_info:
        seeds.main_guard(lambda: seeds.main([]))
    assert exit_info.value.code != 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.strip().splitlines())
    assert list(printed) == ["seed", "offset_mv", "va_mv", "vb_mv", "s21_db"]
    assert float(printed["va_mv"]) == pytest.approx(-0.18, rel=1e-3)
    assert "must be positive" in captured.err


def test_missing_startup_file_fails(signoff_run, tmp_path, monkeypatch):
    use_ngspice(tmp_path, monkeypatch, 'cp "$TABLES"/*.txt .\n')
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "nowhere"))
    with pytest.raises(SpiceDataError, match="spiceinit"):
        seeds.main([])


def test_row_without_samples_fails(signoff_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    with pytest.raises(SpiceDataError, match="mismatch is off"):
        seeds.main([])


def test_garbled_seed_list_fails(signoff_run):
    with pytest.raises(SpiceDataError, match="whole numbers"):
        seeds.main(["17", "x"])
