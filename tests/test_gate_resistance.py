import pytest

from frontend import gate_resistance
from frontend.gate_resistance import GateResistanceError

ROOT = gate_resistance.ROOT
CASES = ROOT / "tests" / "cases"

PLAN = """
set rf_finger_w {width}
set rf_fingers {fingers}
set rf_end_contacts 1
set rf_contacted_ends {ends}
proc rf_row {{name xc nf}} {{
    device $name sky130_fd_pr__nfet_01v8 $xc 0 w $::rf_finger_w l 0.18 nf $nf guard 0
}}
"""

CORE = "rgate1 vg1 gate1 {value}\nrgate2 g2 gate2 {value}\n"


def plan_text(width=2.5, fingers=64, ends=2):
    return PLAN.format(width=width, fingers=fingers, ends=ends)


def test_known_answer_both_ends():
    # (152 + 9.3 + 48.2 * 0.8535) / 2 + 48.2 * (2.5 / 0.18) / 12 = 157.0 ohm a finger
    plan = gate_resistance.finger_plan(plan_text())
    assert gate_resistance.finger_ohm(plan) == pytest.approx(157.01, abs=0.05)
    assert gate_resistance.device_ohm(plan) == pytest.approx(2.453, abs=0.002)


def test_one_end_is_more_than_twice_as_high():
    both = gate_resistance.device_ohm(gate_resistance.finger_plan(plan_text(ends=2)))
    one = gate_resistance.device_ohm(gate_resistance.finger_plan(plan_text(ends=1)))
    # 202.4 + 669.4 / 3 = 425.6 ohm a finger
    assert one == pytest.approx(425.6 / 64, abs=0.01)
    assert one > 2 * both


def test_halving_the_fingers_doubles_the_device_figure():
    full = gate_resistance.device_ohm(gate_resistance.finger_plan(plan_text(fingers=64)))
    half = gate_resistance.device_ohm(gate_resistance.finger_plan(plan_text(fingers=32)))
    assert half == pytest.approx(2 * full)


def test_project_layout_matches_lna_core():
    drawn = gate_resistance.check(gate_resistance.LAYOUT.read_text(), gate_resistance.CORE.read_text())
    assert drawn <= 3.0


def test_stale_resistor_fails():
    with pytest.raises(GateResistanceError, match="rgate1 is 2.06"):
        gate_resistance.check(plan_text(), "rgate1 vg1 gate1 2.06\nrgate2 g2 gate2 2.45\n")


def test_changed_layout_fails_against_old_values():
    with pytest.raises(GateResistanceError, match="the layout gives"):
        gate_resistance.check(plan_text(width=5.0, fingers=32), CORE.format(value=2.45))


def test_missing_setting_fails():
    text = plan_text().replace("set rf_fingers 64\n", "")
    with pytest.raises(GateResistanceError, match="rf_fingers 0 times"):
        gate_resistance.finger_plan(text)


def test_garbled_setting_fails():
    with pytest.raises(GateResistanceError, match="not a number"):
        gate_resistance.finger_plan((CASES / "gate_plan_garbled.tcl").read_text())


def test_missing_resistor_fails():
    with pytest.raises(GateResistanceError, match="rgate2"):
        gate_resistance.netlist_values("rgate1 vg1 gate1 2.45\n")


def test_resistor_with_unit_suffix_fails():
    with pytest.raises(GateResistanceError, match="not a plain number"):
        gate_resistance.netlist_values(CORE.format(value="2.45k"))
