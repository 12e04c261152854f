import math
import os
import shutil
import tomllib

import pytest

from frontend import substitutions
from frontend.estimate import LAW_EXPONENT, OFFSET_DB
from frontend.spicedata import SpiceDataError
from frontend.substitutions import (
    BY_NAME, Copy, accounting, check_deck, found_edits, gather, ideal_oxide, ideal_switches, oxide_deck,
    parse_figures, read, render, spice_number, step_halved, terms, low_amplitude, tran_steps, with_cell_netlist,
    without_wiring,
)

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))

DECK = """* gain estimate
.include benches/top.inc
.param tone_amplitude=0.2
.param low_amplitude=0.0632

vtone tone_source 0 dc 0 sin(0 {tone_amplitude} 2.45g 1.02u)

.control
tran 50p 3.02u 0 20p
.endc
.end
"""

MEASURED = {corner: {"din_load_ff": 120.0, "din_load_kohm": 1.2, "cn_ff": 1271.1, "cn_series_ohm": 0.4}
            for corner in substitutions.CORNERS}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_spice_numbers():
    assert spice_number("50p") == pytest.approx(50e-12)
    assert spice_number("3.02u") == pytest.approx(3.02e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2.5e-11") == pytest.approx(2.5e-11)
    with pytest.raises(SpiceDataError):
        spice_number("{tone}")


def test_switches_become_ideal_by_their_gate():
    text = ideal_switches(case("substitution_injector.spice"))
    assert "ssa a rfin sel_a vss ideal_switch" in text
    assert "ssb1 m n sel_b vss ideal_switch" in text
    assert "ssb2 m n sel_b vss ideal_switch" in text
    assert "shb m vss sel_b_b vss ideal_switch" in text
    assert "xkeep tone vdd vss vss sky130_fd_pr__nfet_01v8" in text
    assert "sky130_fd_pr__nfet_01v8 w=10" not in text
    assert ".model ideal_switch sw" in text.split(".ends")[0]


def test_p_channel_switch_conducts_with_its_gate_low():
    text = case("substitution_injector.spice").replace(
        "xkeep tone vdd vss vss sky130_fd_pr__nfet_01v8", "xpa a sel_a_b rfin vdd sky130_fd_pr__pfet_01v8")
    assert "spa a rfin vdd sel_a_b ideal_switch" in ideal_switches(text)


def test_switch_line_missing_fails():
    text = case("substitution_injector.spice").replace("sel_b_b vss vss", "en_b vss vss")
    with pytest.raises(SpiceDataError, match="sel_b_b"):
        ideal_switches(text)


def test_oxide_cells_become_one_capacitor():
    text = ideal_oxide(case("substitution_caps.spice"), 1270.5)
    assert "nfet" not in text
    assert "cn_ideal n vdd 1270.5f" in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 5
    assert text.index("cn_ideal") < text.index(".ends")


def test_oxide_without_cells_fails():
    text = "\n".join(line for line in case("substitution_caps.spice").splitlines() if "nfet" not in line)
    with pytest.raises(SpiceDataError, match="no transistor"):
        ideal_oxide(text, 1000)


def test_oxide_deck_puts_cells_on_its_own_nets():
    deck = oxide_deck(case("substitution_caps.spice"), "* title\nvn n 0 ac 1\n${cells}\n.end\n")
    assert "X2 n vdd n 0 sky130_fd_pr__nfet_01v8" in deck
    assert "X4 n vdd n 0 sky130_fd_pr__nfet_01v8" in deck
    assert "cap_mim" not in deck


def test_wiring_removed_on_named_nets_only():
    text = without_wiring(case("substitution_caps.spice"), ("n", "m"))
    kept = [line.split()[0] for line in text.splitlines() if line.startswith("Cw")]
    assert kept == ["Cw0", "Cw4", "Cw5"]


def test_wiring_on_a_net_without_any_fails():
    with pytest.raises(SpiceDataError, match="no wiring"):
        without_wiring(case("substitution_caps.spice"), ("n", "vdd"))


def test_deck_edits():
    assert low_amplitude(DECK) == pytest.approx(0.0632)
    halved = step_halved(DECK)
    assert "tran 2.5e-11 3.02u 0 1e-11" in halved
    assert tran_steps(halved) == [(pytest.approx(25e-12), pytest.approx(10e-12))]
    with pytest.raises(SpiceDataError):
        low_amplitude(DECK.replace("low_amplitude=0.0632", "low=0.0632"))
    with pytest.raises(SpiceDataError):
        step_halved(DECK.replace("tran 50p 3.02u 0 20p", "tran 50p 3.02u"))


def test_cell_netlist_replaces_layout_keys():
    with open(os.path.join(ROOT, "signoff", "lna.toml")) as handle:
        config = handle.read()
    text = with_cell_netlist(config, "envelope_detector", "substitution/{corner}/envelope_detector.spice")
    cells = {entry["name"]: entry for entry in tomllib.loads(text)["cell"]}
    assert cells["envelope_detector"] == {"name": "envelope_detector",
                                          "netlist": "substitution/{corner}/envelope_detector.spice"}
    assert cells["rf_pair"] == {name: value for name, value in tomllib.loads(config)["cell"][0].items()}
    with pytest.raises(SpiceDataError):
        with_cell_netlist(config, "tone_injector", "x.spice")


# scratch copies of the project's own files, edited as each variant is

COPIED = ("signoff/lna.toml", "circuits/tone_injector.spice", "circuits/envelope_detector.spice",
          substitutions.BENCH_DECK)


def scratch(tmp_path, variant):
    """A copy holding the files the edits touch, with the case netlist as the extracted injector_caps."""
    project = tmp_path / variant.name
    for path in COPIED:
        (project / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), project / path)
    config = tomllib.loads(read(os.path.join(ROOT, "signoff", "lna.toml")))
    extracted = next(entry["extracted"] for entry in config["cell"] if entry["name"] == "injector_caps")
    (project / extracted).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(CASES, "substitution_caps.spice"), project / extracted)
    copy = Copy(str(project), MEASURED, os.path.join(ROOT, substitutions.DEFINITIONS))
    for edit in variant.edits:
        getattr(copy, edit)()
    return copy


def cell_netlist(copy, cell, corner):
    """The file that signoff would simulate for CELL in the copy."""
    entry = next(entry for entry in tomllib.loads(copy.config())["cell"] if entry["name"] == cell)
    path = entry.get("netlist") or entry.get("extracted") or f"circuits/{cell}.spice"
    return read(copy.path(path.replace("{corner}", corner)))


def assembled(copy, corner):
    return "\n".join([read(copy.path(substitutions.BENCH_DECK)), read(copy.path("circuits/tone_injector.spice")),
                      cell_netlist(copy, "envelope_detector", corner), cell_netlist(copy, "injector_caps", corner)])


@pytest.mark.parametrize("name", list(BY_NAME))
def test_each_variant_carries_its_own_edits(tmp_path, name):
    variant = BY_NAME[name]
    copy = scratch(tmp_path, variant)
    reference = read(os.path.join(ROOT, substitutions.BENCH_DECK))
    for corner in substitutions.CORNERS:
        problems, notes = check_deck(variant, assembled(copy, corner), reference)
        assert problems == []
        assert len(notes) == len(substitutions.EDITS)


def test_ideal_parts_in_the_copy(tmp_path):
    copy = scratch(tmp_path, BY_NAME["all"])
    detector = cell_netlist(copy, "envelope_detector", "slow_hot")
    assert "cload din vss 120f" in detector
    assert "rload din vdb 1.2k" in detector
    assert "bsquare square vss v = 100 *" in detector
    injector = cell_netlist(copy, "injector_caps", "tt")
    assert "cn_ideal n vdd 1271.1f" in injector
    assert "Cw4 t vss" in injector and "Cw3 n vss" not in injector
    deck = read(copy.path(substitutions.BENCH_DECK))
    found = found_edits(assembled(copy, "tt"), read(os.path.join(ROOT, substitutions.BENCH_DECK)))
    assert all(present for present, _ in found.values())
    assert "-10.00 dB" in found["tone_low"][1]
    assert tran_steps(deck)[0][1] == pytest.approx(tran_steps(read(os.path.join(ROOT, substitutions.BENCH_DECK)))[0][1] / 2)


def test_included_netlists_of_the_copy_are_read(tmp_path):
    project = tmp_path / "project"
    (project / "substitution").mkdir(parents=True)
    (project / "substitution" / "cell.spice").write_text(".subckt cell a b\nbsquare a b v = 1\n.ends cell\n")
    run = tmp_path / "runs"
    run.mkdir()
    text = f'* run\n.include "{project}/substitution/cell.spice"\n.include /opt/pdk/models.spice\n.include cells.spice\n'
    deck = substitutions.inlined(text, str(run), str(project))
    assert "bsquare a b v = 1" in deck
    assert ".include /opt/pdk/models.spice" in deck
    assert ".include cells.spice" in deck


def test_an_edit_left_out_or_put_in_is_a_problem(tmp_path):
    reference = read(os.path.join(ROOT, substitutions.BENCH_DECK))
    deck = assembled(scratch(tmp_path, BY_NAME["as_built"]), "tt")
    problems, _ = check_deck(BY_NAME["switches"], deck, reference)
    assert len(problems) == 1 and problems[0].startswith("switches missing")
    deck = assembled(scratch(tmp_path, BY_NAME["cn"]), "tt")
    problems, _ = check_deck(BY_NAME["as_built"], deck, reference)
    assert len(problems) == 1 and problems[0].startswith("cn present")


# figures and the table

def write_run(root, variant, corner, va, vb, offset, s21):
    folder = os.path.join(root, variant, "runs", "spec", "estimate", corner)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("vsupply#branch -0.00552405\nNo. of Data Rows : 151019\n")
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(case("substitution_run.log").format(va=va, vb=vb, va_low=va / 3, vb_low=vb / 3, offset=offset, s21=s21))


def test_figures_parsed_from_a_run_log():
    figures = parse_figures(case("substitution_run.log").format(va=8.0, vb=4.0, va_low=2.5, vb_low=1.3, offset=0.1, s21=15.5))
    assert figures["va_mv"] == 8.0
    assert figures["s21_db"] == 15.5
    assert "vsupply" not in figures


def test_figure_printed_twice_fails():
    with pytest.raises(SpiceDataError, match="twice"):
        parse_figures("va_mv = 1.0\nva_mv = 2.0\n")


def test_terms_and_account(tmp_path):
    root = str(tmp_path)
    write_run(root, "as_built", "tt", 8.0, 4.0, 0.5, 16.5)
    write_run(root, "as_built", "slow_hot", 2.0, 4.0, 0.5, 12.5)
    write_run(root, "detector", "tt", 16.0, 4.0, 0.0, 16.5)
    write_run(root, "detector", "slow_hot", 4.0, 4.0, 0.0, 12.5)
    write_run(root, "all", "tt", 16.0, 4.0, 0.0, 16.5)
    write_run(root, "all", "slow_hot", 8.0, 8.0, 0.0, 12.5)
    variants = [BY_NAME["as_built"], BY_NAME["detector"], BY_NAME["switches"], BY_NAME["all"]]
    results, missing = gather(root, variants)

    slope = 20 / LAW_EXPONENT
    assert results[("as_built", "tt")]["error"] == pytest.approx(OFFSET_DB + slope * 0.30103 - 16.5)
    assert results[("as_built", "tt")]["free_error"] == pytest.approx(OFFSET_DB + slope * math.log10(7.5 / 3.5) - 16.5)
    assert results[("detector", "tt")]["error"] == pytest.approx(OFFSET_DB + 10 * 0.60206 - 16.5)
    assert [(name, corner) for name, corner, _ in missing] == [("switches", "tt"), ("switches", "slow_hot")]

    rows = terms(results, variants)
    detector = rows[1]
    change_tt = 10 * 0.60206 - slope * 0.30103
    change_hot = 0.0 - slope * -0.30103
    assert detector["error_change_tt"] == pytest.approx(change_tt)
    assert detector["error_drift"] == pytest.approx(change_hot - change_tt)
    assert rows[2]["error_drift"] is None

    lines = dict(accounting(rows, "error"))
    assert lines["share: square-law detector, no offset"] == pytest.approx(change_tt - change_hot)
    assert lines["sum of the shares"] is None
    assert lines["error at slow_hot, as built"] == pytest.approx(results[("as_built", "slow_hot")]["error"])
    assert lines["left with every part ideal"] == pytest.approx(4.0 - 10 * 0.60206)

    checks = {variant.name: ([], ["tt: detector: made (x)"]) for variant in variants}
    checks["switches"] = (["tt: switches missing: y"], [])
    origin = {variant.name: "commit abc1234" for variant in variants}
    text = render(results, missing, None, origin, checks, {"as_built": 100.0}, variants)
    assert text.splitlines()[0].startswith(".. Generated by ``make substitutions``")
    assert "``make substitutions`` on commit abc1234, at tt" in text
    origin["all"] = "the uncommitted tree on branch subst (from abc1234)"
    assert "on the trees listed under Runs" in render(results, missing, None, origin, checks, {}, variants)
    assert "* switches, tt: no run log" in text
    assert "* ideal path switches: failed, tt: switches missing: y." in text
    assert "* as built: passed, tt: detector: made (x)." in text
    assert f"{results[('as_built', 'slow_hot')]['error']:.2f}" in text


def test_account_adds_up(tmp_path):
    root = str(tmp_path)
    write_run(root, "as_built", "tt", 8.0, 4.0, 0.0, 16.5)
    write_run(root, "as_built", "slow_hot", 2.0, 4.0, 0.0, 12.5)
    write_run(root, "switches", "tt", 8.0, 4.0, 0.0, 16.5)
    write_run(root, "switches", "slow_hot", 2.5, 4.0, 0.0, 12.5)
    write_run(root, "all", "tt", 8.0, 4.0, 0.0, 16.5)
    write_run(root, "all", "slow_hot", 3.0, 4.0, 0.0, 12.5)
    variants = [BY_NAME["as_built"], BY_NAME["switches"], BY_NAME["all"]]
    results, _ = gather(root, variants)
    lines = accounting(terms(results, variants), "error")
    values = dict(lines)
    parts = ["error at tt, as built", "sum of the shares", "interaction of the parts", "left with every part ideal"]
    assert sum(values[name] for name in parts) == pytest.approx(values["error at slow_hot, as built"])
    checks = {variant.name: ([], []) for variant in variants}
    text = render(results, [], None, {}, checks, {}, variants)
    assert f"As built, slow_hot reads {values['error at slow_hot, as built']:.2f} dB" in text


def test_reading_below_zero_is_missing(tmp_path):
    root = str(tmp_path)
    write_run(root, "as_built", "tt", -0.2, 4.0, 0.0, 16.5)
    results, missing = gather(root, [BY_NAME["as_built"]])
    assert ("as_built", "tt") not in results
    assert "positive" in missing[0][2]


def test_run_log_without_a_figure_is_missing(tmp_path):
    root = str(tmp_path)
    folder = tmp_path / "as_built" / "runs" / "spec" / "estimate" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("va_mv = 8\nvb_mv = 4\noffset_mv = 0\nestimate_db = 14\n")
    _, missing = gather(root, [BY_NAME["as_built"]])
    assert missing[0][:2] == ("as_built", "tt")
    assert "s21_db" in missing[0][2]


def test_missing_deck_check_is_a_problem(tmp_path):
    problems, notes = substitutions.read_checks(str(tmp_path), BY_NAME["cn"])
    assert notes == [] and "no deck check" in problems[0]


def test_tone_variant_reads_the_lower_holds(tmp_path):
    root = str(tmp_path)
    write_run(root, "tone_low", "tt", 9.0, 6.0, 0.0, 16.5)
    write_run(root, "tone_low", "slow_hot", 3.0, 6.0, 0.0, 12.5)
    results, missing = gather(root, [BY_NAME["tone_low"]])
    assert not missing
    assert results[("tone_low", "tt")]["va_mv"] == pytest.approx(3.0)
    assert results[("tone_low", "tt")]["vb_mv"] == pytest.approx(2.0)
