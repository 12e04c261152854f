"""Gate resistance of M1 and M2 from the finger plan in layout/core.tcl.

The layout script sets the finger width, the active fingers of each device,
the licons at each finger end and how many ends are contacted. A finger fed
at both ends has its head resistance in parallel and a twelfth of its channel
poly, one fed at one end the whole head and a third of the poly (distributed
gate). Run as a module, it prints the figure and checks lna_core's resistors.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout" / "core.tcl"
CORE = ROOT / "circuits" / "lna_core.spice"

# Magic's sky130A.tech extract section, in ohms
POLY_SHEET = 48.2
LICON = 152.0
MCON = 9.3

# The generator's head at L = 0.18: 0.08 um of the 0.33 um head below the
# licon, then 0.11 um of 0.18 um gate poly out to the diffusion.
HEAD_SQUARES = 0.08 / 0.33 + 0.11 / 0.18

SETTINGS = ("rf_finger_w", "rf_fingers", "rf_end_contacts", "rf_contacted_ends")
RESISTORS = ("rgate1", "rgate2")
TOLERANCE_OHM = 0.01


class GateResistanceError(RuntimeError):
    pass


def finger_plan(text):
    """Finger width, fingers, licons per end, contacted ends and L from the layout script."""
    plan = {}
    for name in SETTINGS:
        found = re.findall(rf"^\s*set\s+{name}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise GateResistanceError(f"layout script sets {name} {len(found)} times, expected once")
        try:
            plan[name] = float(found[0])
        except ValueError as error:
            raise GateResistanceError(f"{name} is not a number: {found[0]}") from error
    lengths = re.findall(r"device \$name sky130_fd_pr__nfet_01v8 .*?\bl (\S+)", text)
    if len(lengths) != 1:
        raise GateResistanceError(f"found {len(lengths)} RF row device calls, expected one")
    plan["l"] = float(lengths[0])
    if plan["rf_finger_w"] <= 0 or plan["rf_fingers"] < 1 or plan["rf_end_contacts"] < 1:
        raise GateResistanceError(f"finger plan out of range: {plan}")
    if plan["rf_contacted_ends"] not in (1.0, 2.0):
        raise GateResistanceError(f"rf_contacted_ends must be 1 or 2, not {plan['rf_contacted_ends']:g}")
    return plan


def finger_ohm(plan):
    """Series gate resistance of one finger."""
    end = (LICON + MCON) / plan["rf_end_contacts"] + POLY_SHEET * HEAD_SQUARES
    channel = POLY_SHEET * plan["rf_finger_w"] / plan["l"]
    if plan["rf_contacted_ends"] == 2:
        return end / 2 + channel / 12
    return end + channel / 3


def device_ohm(plan):
    return finger_ohm(plan) / plan["rf_fingers"]


def netlist_values(text):
    """Values of rgate1 and rgate2 in lna_core."""
    values = {}
    for name in RESISTORS:
        found = re.findall(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise GateResistanceError(f"lna_core has {len(found)} lines for {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise GateResistanceError(f"{name} value is not a plain number: {found[0]}") from error
    return values


def check(layout_text, core_text):
    """Drawn resistance per device, after checking lna_core's resistors against it."""
    drawn = device_ohm(finger_plan(layout_text))
    for name, value in netlist_values(core_text).items():
        if abs(value - drawn) > TOLERANCE_OHM:
            raise GateResistanceError(f"{name} is {value:g} ohm, the layout gives {drawn:.3f} ohm")
    return drawn


def main():
    try:
        drawn = check(LAYOUT.read_text(), CORE.read_text())
    except (OSError, GateResistanceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gate_ohm = {drawn:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
