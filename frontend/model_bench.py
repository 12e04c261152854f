"""Model bench: block simulations at the corner, the model's figures, and S21 on transistors."""

import os
import re
import subprocess

from . import model, model_blocks, sparams
from .spicedata import SpiceDataError, main_guard, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_INCLUDE = ".include benches/top.inc"
# levels above the leaf cells, which signoff's netlist does not hold
LEVELS = ("front_end", "lna_core", "ztc_bias", "tone_injector")
DECKS = (("model_blocks", "benches/model_blocks.sp"),
         ("model_detector", "benches/model_detector.sp"),
         ("sparams", "benches/sparams.sp"))
PARAMETER_FILE = "model_parameters.json"
CORE = "circuits/lna_core.spice"
PASSIVES_FILE = "lna_core_passives.inc"
# lna_core's instance, its fixture in model_blocks.sp, the fixture's nodes and the device
PASSIVES = (
    ("xl_in", "xc_in", "c_in_a c_in_b 0", "coil"),
    ("xl_mid", "xc_mid", "c_mid_a c_mid_b 0", "coil"),
    ("xl_load", "xc_load", "c_load_a c_load_b 0", "coil"),
    ("xr_mid", "xr_mid", "r_mid_a r_mid_b 0", "sky130_fd_pr__res_high_po"),
    ("xr_load", "xr_load", "r_load_a r_load_b 0", "sky130_fd_pr__res_high_po"),
    ("xr_g2", "xr_g2", "r_g2_a r_g2_b 0", "sky130_fd_pr__res_high_po"),
    ("xr_out", "xr_out", "r_out_a r_out_b 0", "sky130_fd_pr__res_high_po"),
    ("xc_mid", "xm_mid", "m_mid_a m_mid_b", "sky130_fd_pr__cap_mim_m3_1"),
    ("xc_couple", "xm_couple", "m_couple_a m_couple_b", "sky130_fd_pr__cap_mim_m3_1"),
    ("xc_out", "xm_out", "m_out_a m_out_b", "sky130_fd_pr__cap_mim_m3_1"),
    ("xc_g1", "xf_cg1", "f_vg1 0", "sky130_fd_pr__cap_mim_m3_1"),
)
# lna_core's plain resistors for the drawn gate resistance, which no fixture needs
GATE_RESISTORS = (("rgate1", "gate1_drawn"), ("rgate2", "gate2_drawn"))
# ngspice reports most failures in its log and still exits 0
ERROR_LINE = re.compile(r"^\s*error\b|error:|fatal|timestep too small|singular matrix", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceDataError(f"{name} is not set; run the bench through signoff")
    return value


def deck_text(source, header, netlist, root=ROOT):
    """The deck with its top.inc line replaced by the corner's header, netlist and upper levels."""
    try:
        with open(os.path.join(root, source)) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceDataError(f"cannot read {source}: {error}") from error
    if lines.count(TOP_INCLUDE) != 1:
        raise SpiceDataError(f"{source} must include benches/top.inc exactly once")
    where = lines.index(TOP_INCLUDE)
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {os.path.join(root, 'circuits', level + '.spice')}" for level in LEVELS]
    return "\n".join(lines[:where] + includes + lines[where + 1:]) + "\n"


def passive_fixtures(core_text):
    """Fixture instances with the device and parameters of each of lna_core's passives."""
    instances = {}
    for line in core_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            instances[words[0].lower()] = words
    lines = []
    for core_name, fixture_name, nodes, device in PASSIVES:
        words = instances.get(core_name)
        if words is None or device not in words:
            raise SpiceDataError(f"{CORE} has no {core_name} of {device}")
        lines.append(" ".join([fixture_name, nodes] + words[words.index(device):]))
    return "\n".join(lines) + "\n"


def drawn_gate_resistors(core_text):
    """The model's entries for lna_core's gate resistors, read from their instance lines."""
    values = {}
    for line in core_text.splitlines():
        words = line.split()
        if words:
            values[words[0].lower()] = words
    entries = {}
    for instance, key in GATE_RESISTORS:
        words = values.get(instance)
        if words is None or len(words) != 4:
            raise SpiceDataError(f"{CORE} has no resistor {instance} of two nodes and a value")
        try:
            ohms = float(words[3])
        except ValueError as error:
            raise SpiceDataError(f"{CORE}: {instance} has the value {words[3]!r}, not a number of ohms") from error
        if not ohms > 0:
            raise SpiceDataError(f"{CORE}: {instance} is {ohms} ohm")
        entries[key] = {"ohm": ohms, "end_f": 0.0}
    return entries


def run_deck(name, text, folder):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = [line.strip() for line in handle if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise SpiceDataError(f"{name} failed ({shown}), see {log}")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    temp_c = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))

    try:
        with open(os.path.join(ROOT, CORE)) as handle:
            core_text = handle.read()
    except OSError as error:
        raise SpiceDataError(f"cannot read {CORE}: {error}") from error
    with open(os.path.join(folder, PASSIVES_FILE), "w") as handle:
        handle.write(passive_fixtures(core_text))

    for name, source in DECKS:
        run_deck(name, deck_text(source, header, netlist), folder)

    path = os.path.join(folder, PARAMETER_FILE)
    parameters = model_blocks.block_parameters(folder, corner, temp_c, vdd)
    parameters["resistors"].update(drawn_gate_resistors(core_text))
    model.save_parameters(parameters, path)
    figures = model.model_figures(model.load_parameters(path))

    frequency, runs = sparams.read_runs(folder)
    transistor = sparams.sparams_figures(sparams.network_from_runs(frequency, runs))
    figures["transistor_s21_db"] = transistor["s21_db"]
    figures["transistor_s11_max_db"] = transistor["s11_max_db"]
    figures["gain_error_db"] = abs(figures["s21_db"] - transistor["s21_db"])
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
