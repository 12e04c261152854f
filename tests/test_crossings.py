import pytest

from frontend.crossings import gather, main, read_spec_table, render
from frontend.spicedata import SpiceDataError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_table(folder, rows):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + "".join(rows))
    return folder


def test_worst_and_misses_per_corner(tmp_path):
    hot = write_table(tmp_path / "hot", [
        "| S21 at 2.45 GHz | at least 9 | 8.4 | dB | hot | 8.4 | 8.4 | missed on the schematic |\n",
        "| worst S11 | at most -8 | -12.1 | dB | hot | -12.1 | -12.1 | met on the schematic |\n",
    ])
    cold = write_table(tmp_path / "cold", [
        "| S21 at 2.45 GHz | at least 9 | 14.2 | dB | cold | 14.2 | 14.2 | met on the schematic |\n",
    ])
    output = tmp_path / "crossings.rst"
    assert main([str(output), f"hot={hot}", f"cold={cold}"]) == 0
    text = output.read_text()
    assert "8.4 dB (missed on the schematic)" in text
    assert "     - 14.2 dB\n" in text
    assert "* hot, S21 at 2.45 GHz: 8.4 dB against at least 9" in text
    assert "* cold, worst S11: no figure" in text
    assert "* cold, S21" not in text


def test_order_of_corners_does_not_hide_a_miss(tmp_path):
    good = write_table(tmp_path / "good", ["| NF | at most 5 | 4.1 | dB | a | 4.1 | 4.1 | met on the schematic |\n"])
    bad = write_table(tmp_path / "bad", ["| NF | at most 5 | 5.3 | dB | b | 5.3 | 5.3 | missed on the schematic |\n"])
    for order in (("good", "bad"), ("bad", "good")):
        runs = [(name, tmp_path / name / "spec" / "table.md") for name in order]
        labels, tables = gather(runs)
        _, found = render(labels, tables, "test")
        assert [corner for corner, _, _ in found] == ["bad"]


def test_missing_table_fails(tmp_path):
    assert main([str(tmp_path / "out.rst"), f"tt={tmp_path / 'nothing'}"]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_garbled_row_fails(tmp_path):
    folder = write_table(tmp_path / "tt", ["| S21 | at least 9 | 14.2 | dB |\n"])
    with pytest.raises(SpiceDataError):
        read_spec_table(folder / "spec" / "table.md")


def test_row_without_status_fails(tmp_path):
    folder = write_table(tmp_path / "tt", ["| S21 | at least 9 | 14.2 | dB | tt | 14.2 | 14.2 |  |\n"])
    with pytest.raises(SpiceDataError):
        read_spec_table(folder / "spec" / "table.md")


def test_stretch_row_is_no_miss(tmp_path):
    folder = write_table(tmp_path / "hot", [
        "| noise_figure_typical | at most 4 | 4.55 | dB | hot | 4.55 | 4.55 | missed on the schematic (stretch) |\n",
    ])
    labels, tables = gather([("hot", folder / "spec" / "table.md")])
    text, found = render(labels, tables, "test")
    assert found == []
    assert "4.55 dB (stretch, not met)" in text
