"""Estimate bench at tt and slow_hot with one part made ideal at a time, each in a scratch copy."""

import argparse
import math
import os
import re
import resource
import shutil
import string
import subprocess
import sys
import tomllib

from .estimate import LAW_EXPONENT, OFFSET_DB
from .spicedata import SpiceDataError

ROOT = "build/substitutions"
DEFINITIONS = "substitutions"
CONFIG = "signoff/lna.toml"
BENCH = "estimate"
BENCH_DECK = "benches/estimate.sp"
CORNERS = ("tt", "slow_hot")
COMMAND = "make substitutions"

SWITCH_GATES = ("sel_a", "sel_a_b", "sel_b", "sel_b_b")
DIVIDER_NETS = ("n", "m")
TONE_LOWER_DB = 10.0
LAW_GAIN = 100.0
IDEAL_LAW = 2.0
IDEAL_CN = "cn_ideal"
SWITCH_MODEL = ".model ideal_switch sw vt=0.8 vh=0.1 ron=0.01 roff=1e12"

FIGURES = ("va_mv", "vb_mv", "offset_mv", "s21_db")
# the readings of the holds at the lower tone, which the tone variants use
LOW_FIGURES = {"va_mv": "va_low_mv", "vb_mv": "vb_low_mv"}
MEASURES = ("din_load_ff", "din_load_kohm", "cn_ff", "cn_series_ohm")


class Variant:
    def __init__(self, name, label, edits):
        self.name = name
        self.label = label
        self.edits = edits

    @property
    def law(self):
        return IDEAL_LAW if "detector" in self.edits else LAW_EXPONENT


EDITS = ("detector", "switches", "cn", "divider_wiring", "tone_low", "step_half")

# edits taken from the bench's own holds rather than made in the copy
READ_EDITS = ("tone_low",)

VARIANTS = [
    Variant("as_built", "as built", []),
    Variant("detector", "square-law detector, no offset", ["detector"]),
    Variant("switches", "ideal path switches", ["switches"]),
    Variant("cn", "ideal C_N", ["cn"]),
    Variant("divider_wiring", "no wiring on n and m", ["divider_wiring"]),
    Variant("tone_low", "tone 10 dB lower", ["tone_low"]),
    Variant("step_half", "time step halved", ["step_half"]),
    Variant("all", "all of the above", list(EDITS)),
]
BY_NAME = {variant.name: variant for variant in VARIANTS}


# netlist text

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
TRANSISTOR = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_\w+$", re.IGNORECASE)
TONE_PARAM = re.compile(r"^(\.param[ \t]+tone_amplitude[ \t]*=[ \t]*)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
LOW_PARAM = re.compile(r"^(\.param[ \t]+low_amplitude[ \t]*=[ \t]*)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^([ \t]*\.?tran)[ \t]+(.*)$", re.IGNORECASE | re.MULTILINE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise SpiceDataError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    """Indices of the .subckt line of NAME and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    raise SpiceDataError(f"no .subckt {name} with its .ends")


def subckt_body(text, name):
    lines = logical_lines(text)
    start, end = subckt_span(lines, name)
    return [line for line in lines[start + 1 : end] if line.strip() and not line.lstrip().startswith("*")]


def transistor(line):
    """(name, drain, gate, source, body, model) of a MOSFET instance line, else None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return None
    if not TRANSISTOR.match(words[5]):
        return None
    return tuple(words[:6])


def polarity(model):
    return TRANSISTOR.match(model).group(1).lower()


# edits

def ideal_switches(text):
    """Every transistor of tone_injector gated by a path select line becomes an ideal switch.

    An n-channel switch conducts when its gate is high against its body, a
    p-channel one when its gate is low against its body.
    """
    lines = logical_lines(text)
    start, end = subckt_span(lines, "tone_injector")
    found = {gate: 0 for gate in SWITCH_GATES}
    out = lines[: start + 1] + [SWITCH_MODEL]
    for line in lines[start + 1 : end]:
        device = transistor(line)
        if device and device[2].lower() in found:
            name, drain, gate, source, body, model = device
            found[gate.lower()] += 1
            control = f"{gate} {body}" if polarity(model) == "n" else f"{body} {gate}"
            out.append(f"s{name[1:]} {drain} {source} {control} ideal_switch")
        else:
            out.append(line)
    out += lines[end:]
    missing = [gate for gate, count in found.items() if count == 0]
    if missing:
        raise SpiceDataError(f"tone_injector has no switch gated by {', '.join(missing)}")
    return "\n".join(out) + "\n"


def oxide_cells(text):
    """C_N's transistors in injector_caps: (lines, gate net, channel net)."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, "injector_caps")
    cells = []
    nets = set()
    for line in lines[start + 1 : end]:
        device = transistor(line)
        if device:
            _, drain, gate, source, _, _ = device
            if drain != source:
                raise SpiceDataError(f"injector_caps has a transistor that is not a capacitor: {line}")
            cells.append(line)
            nets.add((gate, drain))
    if not cells:
        raise SpiceDataError("injector_caps holds no transistor for C_N")
    if len(nets) != 1:
        raise SpiceDataError(f"C_N's cells sit on more than one pair of nets: {sorted(nets)}")
    gate, channel = nets.pop()
    return cells, gate, channel


def ideal_oxide(text, capacitance_ff):
    """C_N's transistors replaced by one capacitor of the given value."""
    cells, gate, channel = oxide_cells(text)
    remove = set(cells)
    lines = logical_lines(text)
    _, end = subckt_span(lines, "injector_caps")
    out = [line for line in lines[:end] if line not in remove]
    out.append(f"{IDEAL_CN} {channel} {gate} {capacitance_ff:.6g}f")
    return "\n".join(out + lines[end:]) + "\n"


def touches(line, nets):
    """Nets of NETS that a wiring capacitor's line ends on; the ideal C_N is no wiring."""
    words = line.split()
    if len(words) < 4 or words[0][0].lower() != "c" or words[0].lower() == IDEAL_CN:
        return set()
    return {words[1].lower(), words[2].lower()} & nets


def without_wiring(text, nets):
    """The extracted wiring capacitors that touch any of NETS taken out."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, "injector_caps")
    wanted = {net.lower() for net in nets}
    touched = set()
    out = lines[: start + 1]
    for line in lines[start + 1 : end]:
        ends = touches(line, wanted)
        if ends:
            touched |= ends
            continue
        out.append(line)
    missing = sorted(wanted - touched)
    if missing:
        raise SpiceDataError(f"injector_caps has no wiring capacitance on {', '.join(missing)}")
    return "\n".join(out + lines[end:]) + "\n"


def oxide_deck(text, template):
    """A deck measuring C_N's cells alone, with the channel at 0 V and the gate on vdd."""
    cells, gate, channel = oxide_cells(text)
    rename = {channel.lower(): "n", gate.lower(): "vdd", "vss": "0"}
    placed = []
    for line in cells:
        words = line.split()
        nodes = []
        for node in words[1:5]:
            if node.lower() not in rename:
                raise SpiceDataError(f"C_N's cell reaches net {node}: {line}")
            nodes.append(rename[node.lower()])
        placed.append(" ".join([words[0], *nodes, *words[5:]]))
    return string.Template(template).substitute(cells="\n".join(placed))


def detector_probe(text):
    """front_end with a 0 V source between din and the detector's input, named vdin_probe."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, "front_end")
    out = lines[:start + 1]
    found = 0
    for line in lines[start + 1 : end]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "envelope_detector":
            found += 1
            out.append(f"vdin_probe {words[1]} din_probe 0")
            out.append(" ".join([words[0], "din_probe", *words[2:]]))
        else:
            out.append(line)
    if found != 1:
        raise SpiceDataError(f"front_end holds {found} envelope_detector instances, not one")
    return "\n".join(out + lines[end:]) + "\n"


def tone_amplitude(text):
    matches = TONE_PARAM.findall(text)
    if len(matches) != 1:
        raise SpiceDataError(f"the deck has {len(matches)} '.param tone_amplitude' lines, not one")
    return spice_number(matches[0][1])


def low_amplitude(text):
    matches = LOW_PARAM.findall(text)
    if len(matches) != 1:
        raise SpiceDataError(f"the deck has {len(matches)} '.param low_amplitude' lines, not one")
    return spice_number(matches[0][1])


def tran_steps(text):
    """(print step, largest step) of every tran line."""
    steps = []
    for match in TRAN.finditer(text):
        words = [word for word in match.group(2).split() if not word.lower().startswith("uic")]
        if len(words) < 4:
            raise SpiceDataError(f"tran has no largest step: {match.group(0).strip()}")
        steps.append((spice_number(words[0]), spice_number(words[3])))
    if not steps:
        raise SpiceDataError("the deck has no tran line")
    return steps


def step_halved(text):
    """The estimate deck with every tran's print step and largest step halved."""
    tran_steps(text)

    def halve(match):
        words = match.group(2).split()
        words[0] = f"{spice_number(words[0]) / 2:.6g}"
        words[3] = f"{spice_number(words[3]) / 2:.6g}"
        return f"{match.group(1)} {' '.join(words)}"

    return TRAN.sub(halve, text)


# checks on the deck that was simulated

def close(value, reference, tolerance=1e-3):
    return abs(value - reference) <= tolerance * abs(reference)


def found_edits(deck, reference):
    """For each edit, whether DECK carries it and what was seen, against the bench deck REFERENCE.

    DECK is the text that ngspice ran, the bench deck and its cells together.
    """
    found = {}

    detector = subckt_body(deck, "envelope_detector")
    transistors = sum(1 for line in detector if transistor(line))
    sources = sum(1 for line in detector if line.split()[0][0].lower() == "b")
    found["detector"] = (transistors == 0 and sources > 0,
                         f"envelope_detector holds {transistors} transistors and {sources} B-sources")

    injector = subckt_body(deck, "tone_injector")
    gated = sum(1 for line in injector if transistor(line) and transistor(line)[2].lower() in SWITCH_GATES)
    switches = sum(1 for line in injector if line.split()[0][0].lower() == "s")
    model = any(line.split()[:2] == [".model", "ideal_switch"] for line in logical_lines(deck))
    found["switches"] = (gated == 0 and switches > 0 and model,
                         f"tone_injector holds {gated} gated transistors and {switches} ideal switches"
                         + ("" if model else ", and the deck has no ideal_switch model"))

    caps = subckt_body(deck, "injector_caps")
    oxide = sum(1 for line in caps if transistor(line) and transistor(line)[1] == transistor(line)[3])
    ideal = [line.split()[3] for line in caps if line.split()[0].lower() == IDEAL_CN]
    found["cn"] = (oxide == 0 and len(ideal) == 1,
                   f"injector_caps holds {oxide} oxide cells" + (f" and cn_ideal of {ideal[0]}" if ideal else ""))

    wiring = [line.split()[0] for line in caps if touches(line, set(DIVIDER_NETS))]
    found["divider_wiring"] = (not wiring, f"{len(wiring)} capacitors of injector_caps end on n or m")

    amplitude = tone_amplitude(deck)
    low = low_amplitude(deck)
    lowered = 20 * math.log10(low / amplitude)
    found["tone_low"] = (close(lowered, -TONE_LOWER_DB) and close(amplitude, tone_amplitude(reference)),
                         f"tone amplitude {amplitude:.6g} V, low holds at {low:.6g} V, {lowered:+.2f} dB")

    steps = tran_steps(deck)
    original = tran_steps(reference)
    halved = len(steps) == len(original) and all(
        close(step, first / 2) and close(largest, second / 2) for (step, largest), (first, second) in zip(steps, original))
    found["step_half"] = (halved, "tran steps " + ", ".join(f"{step * 1e12:g} ps and {largest * 1e12:g} ps"
                                                            for step, largest in steps))
    return found


def check_deck(variant, deck, reference):
    """Problems with DECK: an edit of VARIANT missing, or one of another variant present."""
    problems = []
    notes = []
    for edit, (present, seen) in found_edits(deck, reference).items():
        # every run holds both readings at the lower tone as well, and the
        # tone variants read those holds
        wanted = edit in variant.edits or edit in READ_EDITS
        notes.append(f"{edit}: {'made' if present else 'as built'} ({seen})")
        if present != wanted:
            problems.append(f"{edit} {'missing' if wanted else 'present'}: {seen}")
    return problems, notes


# scratch copies

def read(path):
    with open(path) as handle:
        return handle.read()


def write(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def cell_block(config_text, cell):
    """Start and end of the [[cell]] table of CELL in the configuration's text."""
    tables = [match.start() for match in re.finditer(r"^\[", config_text, re.MULTILINE)] + [len(config_text)]
    for start, end in zip(tables, tables[1:]):
        block = config_text[start:end]
        if block.startswith("[[cell]]") and re.search(rf'^name\s*=\s*"{re.escape(cell)}"\s*$', block, re.MULTILINE):
            return start, end
    raise SpiceDataError(f"{CONFIG} has no [[cell]] for {cell}")


def with_cell_netlist(config_text, cell, netlist):
    """The configuration with CELL simulated from NETLIST as it is, in place of its layout."""
    start, end = cell_block(config_text, cell)
    kept = [line for line in config_text[start:end].rstrip("\n").splitlines()
            if not re.match(r"^(layout|parasitics|extracted|netlist)\s*=", line)]
    block = "\n".join(kept + [f'netlist = "{netlist}"']) + "\n\n"
    return config_text[:start] + block + config_text[end:]


def extracted_netlist(config_text, cell):
    config = tomllib.loads(config_text)
    for entry in config.get("cell", []):
        if entry.get("name") == cell and "extracted" in entry:
            return entry["extracted"]
    raise SpiceDataError(f"{CONFIG} names no extracted netlist for {cell}")


def tracked_files():
    listing = subprocess.run(["git", "ls-files", "-z"], check=True, capture_output=True, text=True).stdout
    return [path for path in listing.split("\0") if path]


def make_copy(folder, files=None, built=("build/layout", "build/junctions")):
    """The project's tracked files as they stand, with the drawn leaves and junction netlists."""
    project = os.path.join(folder, "project")
    if os.path.exists(folder):
        shutil.rmtree(folder)
    for path in tracked_files() if files is None else files:
        target = os.path.join(project, path)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(path, target)
    for tree in built:
        if not os.path.isdir(tree):
            raise SpiceDataError(f"{tree} is missing; run make junctions first")
        shutil.copytree(tree, os.path.join(project, tree))
    return project


class Copy:
    """One scratch copy, with the edits that act on its files."""

    def __init__(self, project, measured, definitions=DEFINITIONS):
        self.project = project
        self.measured = measured
        self.definitions = definitions

    def path(self, relative):
        return os.path.join(self.project, relative)

    def config(self):
        return read(self.path(CONFIG))

    def injector_netlist(self):
        own = self.path("substitution/injector_caps.spice")
        if os.path.exists(own):
            return read(own)
        return read(self.path(extracted_netlist(self.config(), "injector_caps")))

    def set_injector_netlist(self, text):
        write(self.path("substitution/injector_caps.spice"), text)
        write(self.path(CONFIG), with_cell_netlist(self.config(), "injector_caps", "substitution/injector_caps.spice"))

    def detector(self):
        template = read(os.path.join(self.definitions, "ideal_detector.spice"))
        for corner in CORNERS:
            load = self.measured[corner]
            text = string.Template(template).substitute(
                din_load_ff=f"{load['din_load_ff']:.6g}", din_load_kohm=f"{load['din_load_kohm']:.6g}",
                law_gain=f"{LAW_GAIN:g}")
            write(self.path(f"substitution/{corner}/envelope_detector.spice"), text)
        write(self.path(CONFIG), with_cell_netlist(self.config(), "envelope_detector",
                                                   "substitution/{corner}/envelope_detector.spice"))

    def switches(self):
        netlist = self.path("circuits/tone_injector.spice")
        write(netlist, ideal_switches(read(netlist)))

    def cn(self):
        self.set_injector_netlist(ideal_oxide(self.injector_netlist(), self.measured["tt"]["cn_ff"]))

    def divider_wiring(self):
        self.set_injector_netlist(without_wiring(self.injector_netlist(), DIVIDER_NETS))

    def tone_low(self):
        """Nothing to edit: the bench holds both readings at the lower tone too."""

    def step_half(self):
        deck = self.path(BENCH_DECK)
        write(deck, step_halved(read(deck)))


def simulate(project, config, benches, out, log, jobs):
    """signoff sim in the copy, returning its CPU seconds.

    Its exit is not judged here, since a missed row still leaves figures; a
    run without them shows up as missing in the table.
    """
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(jobs), "--out", out]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        subprocess.run(command, cwd=project, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


MEASURE_CONFIG = """include = "signoff/lna.toml"
name = "substitution_loads"

[[bench]]
name = "din_load"
deck = "substitution/din_load.sp"

[[bench]]
name = "cn_load"
deck = "substitution/cn_load.sp"
"""


def measure(jobs):
    """DIN's load by the drawn detector and C_N's value, at each corner, in a copy of its own."""
    folder = os.path.join(ROOT, "loads")
    project = make_copy(folder)
    front_end = os.path.join(project, "circuits/front_end.spice")
    write(front_end, detector_probe(read(front_end)))
    config_text = read(os.path.join(project, CONFIG))
    injector = read(os.path.join(project, extracted_netlist(config_text, "injector_caps")))
    write(os.path.join(project, "substitution/din_load.sp"), read(os.path.join(DEFINITIONS, "din_load.sp")))
    write(os.path.join(project, "substitution/cn_load.sp"),
          oxide_deck(injector, read(os.path.join(DEFINITIONS, "cn_load.sp"))))
    write(os.path.join(project, "signoff/substitution_loads.toml"), MEASURE_CONFIG)
    seconds = simulate(project, "signoff/substitution_loads.toml", ["din_load", "cn_load"],
                       os.path.abspath(os.path.join(folder, "runs")), os.path.join(folder, "sim.log"), jobs)
    write(os.path.join(folder, "cpu.txt"), f"{seconds:.1f}\n")
    return read_loads()


def read_loads(root=ROOT):
    runs = os.path.join(root, "loads", "runs")
    measured = {}
    for corner in CORNERS:
        figures = {}
        figures.update(run_figures(runs, "din_load", corner))
        figures.update(run_figures(runs, "cn_load", corner))
        missing = [name for name in MEASURES if name not in figures]
        if missing:
            raise SpiceDataError(f"the load runs at {corner} printed no {', '.join(missing)}; see {root}/loads/sim.log")
        measured[corner] = figures
    return measured


INCLUDE = re.compile(r"""^[ \t]*\.include[ \t]+["']?([^"'\s]+)["']?[ \t]*$""", re.IGNORECASE | re.MULTILINE)


def inlined(text, folder, project):
    """TEXT with each .include of a file inside PROJECT replaced by that file, relative paths taken from FOLDER."""
    inside = os.path.abspath(project) + os.sep

    def expand(match):
        path = os.path.abspath(os.path.join(folder, match.group(1)))
        if not path.startswith(inside):
            return match.group(0)
        return read(path)

    return INCLUDE.sub(expand, text)


def simulated_deck(runs, bench, corner, project):
    """The deck that ngspice ran, with the cells that signoff wrote beside it and the copy's files they include."""
    folder = os.path.join(runs, "spec", bench, corner)
    texts = [read(os.path.join(folder, name)) for name in ("run.sp", "cells.spice")]
    return "\n".join(inlined(text, folder, project) for text in texts)


def run_variant(variant, measured, jobs):
    """One variant in its own copy, then a check that the deck ngspice ran carries exactly its edits."""
    folder = os.path.join(ROOT, variant.name)
    copy = Copy(make_copy(folder), measured)
    for edit in variant.edits:
        getattr(copy, edit)()
    runs = os.path.abspath(os.path.join(folder, "runs"))
    write(os.path.join(folder, "source.txt"), source() + "\n")
    seconds = simulate(copy.project, CONFIG, [BENCH], runs, os.path.join(folder, "sim.log"), jobs)
    write(os.path.join(folder, "cpu.txt"), f"{seconds:.1f}\n")
    check_runs(variant, folder)


def check_runs(variant, folder):
    """The deck check of each corner's run, written to checks.txt beside the runs."""
    runs = os.path.abspath(os.path.join(folder, "runs"))
    reference = read(BENCH_DECK)
    lines = []
    for corner in CORNERS:
        try:
            problems, notes = check_deck(variant, simulated_deck(runs, BENCH, corner, os.path.join(folder, "project")),
                                         reference)
        except (SpiceDataError, OSError) as error:
            problems, notes = [str(error)], []
        lines += [f"{corner} ok {note}" for note in notes]
        lines += [f"{corner} problem {problem}" for problem in problems]
    write(os.path.join(folder, "checks.txt"), "\n".join(lines) + "\n")


def source():
    """The commit, or the branch when the tree has uncommitted edits."""
    def git(*words):
        return subprocess.run(["git", *words], check=True, capture_output=True, text=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        return f"the uncommitted tree on branch {git('rev-parse', '--abbrev-ref', 'HEAD')} (from {head})"
    return f"commit {head}"


# figures

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_figures(text):
    """Figures printed as 'name = number'; a name printed twice with two values is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise SpiceDataError(f"figure {name} is not finite")
        if name in figures and figures[name] != value:
            raise SpiceDataError(f"figure {name} printed twice, {figures[name]} and {value}")
        figures[name] = value
    return figures


def run_log(runs, bench, corner):
    return os.path.join(runs, "spec", bench, corner, "run.log")


def run_text(runs, bench, corner):
    """What a run printed: ngspice's log, and its post script's where the bench has one."""
    path = run_log(runs, bench, corner)
    text = read(path)
    post = os.path.join(os.path.dirname(path), "post.log")
    if os.path.exists(post):
        text += "\n" + read(post)
    return text


def run_figures(runs, bench, corner):
    try:
        return parse_figures(run_text(runs, bench, corner))
    except OSError as error:
        raise SpiceDataError(f"cannot read the log of {bench} at {corner} in {runs}: {error}") from error


def read_checks(root, variant):
    """Problems and notes of a variant's deck check; no check file is a problem."""
    path = os.path.join(root, variant.name, "checks.txt")
    try:
        lines = read(path).splitlines()
    except OSError:
        return [f"no deck check ({path})"], []
    problems = [line.split(" ", 2)[0] + ": " + line.split(" ", 2)[2] for line in lines if " problem " in line]
    notes = [line.split(" ", 2)[0] + ": " + line.split(" ", 2)[2] for line in lines if " ok " in line]
    if not notes and not problems:
        problems.append(f"empty deck check ({path})")
    return problems, notes


def origins(root, variants=VARIANTS):
    """What each variant's runs were made on."""
    found = {}
    for variant in variants:
        try:
            found[variant.name] = read(os.path.join(root, variant.name, "source.txt")).strip()
        except OSError:
            found[variant.name] = "an unrecorded tree"
    return found


def read_cpu(root, name):
    try:
        return float(read(os.path.join(root, name, "cpu.txt")))
    except (OSError, ValueError):
        return None


# table

def derived(figures, law):
    """Estimate and its error against S21, raw and with the no-tone reading taken off both readings."""
    va, vb, offset = (figures[name] * 1e-3 for name in ("va_mv", "vb_mv", "offset_mv"))
    s21 = figures["s21_db"]
    if va <= 0 or vb <= 0:
        raise SpiceDataError(f"readings must be positive: A {va * 1e3:.4g} mV, B {vb * 1e3:.4g} mV")
    estimate = OFFSET_DB + (20.0 / law) * math.log10(va / vb)
    result = {"estimate": estimate, "error": estimate - s21, "free_error": None}
    if va - offset > 0 and vb - offset > 0:
        result["free_error"] = OFFSET_DB + (20.0 / law) * math.log10((va - offset) / (vb - offset)) - s21
    return result


def gather(root, variants=VARIANTS):
    """Figures of every variant and corner; a run with a figure missing is recorded as missing."""
    results = {}
    missing = []
    for variant in variants:
        for corner in CORNERS:
            runs = os.path.join(root, variant.name, "runs")
            path = run_log(runs, BENCH, corner)
            try:
                figures = parse_figures(run_text(runs, BENCH, corner))
            except OSError:
                missing.append((variant.name, corner, f"no run log {path}"))
                continue
            except SpiceDataError as error:
                missing.append((variant.name, corner, str(error)))
                continue
            if "tone_low" in variant.edits:
                low = [name for name in LOW_FIGURES.values() if name not in figures]
                if low:
                    missing.append((variant.name, corner, f"no {', '.join(low)} in {path}"))
                    continue
                figures.update({name: figures[low_name] for name, low_name in LOW_FIGURES.items()})
            absent = [name for name in FIGURES if name not in figures]
            if absent:
                missing.append((variant.name, corner, f"no {', '.join(absent)} in {path}"))
                continue
            try:
                figures.update(derived(figures, variant.law))
            except SpiceDataError as error:
                missing.append((variant.name, corner, str(error)))
                continue
            results[(variant.name, corner)] = figures
    return results, missing


def difference(first, second):
    return None if first is None or second is None else first - second


def terms(results, variants=VARIANTS):
    """Per variant and corner, the error and its change against as built, raw and offset-free.

    The drift is the change at slow_hot less the change at tt, which is the
    change that slow_hot reads once K is taken again at tt for that variant.
    """
    rows = []
    for variant in variants:
        row = {"variant": variant}
        for kind in ("error", "free_error"):
            for corner in CORNERS:
                run = results.get((variant.name, corner))
                base = results.get(("as_built", corner))
                row[f"{kind}_{corner}"] = run[kind] if run else None
                row[f"{kind}_change_{corner}"] = difference(run[kind] if run else None, base[kind] if base else None)
            row[f"{kind}_drift"] = difference(row[f"{kind}_change_slow_hot"], row[f"{kind}_change_tt"])
        rows.append(row)
    return rows


def accounting(rows, kind):
    """The as-built error at slow_hot split into the error at tt, each term, their interaction and what is left.

    A term is what making its part ideal takes off the slow_hot error with K
    taken again at tt. What is left is slow_hot less tt with every part ideal,
    and the interaction is the rest, so the lines add up to the as-built error.
    """
    by_name = {row["variant"].name: row for row in rows}
    base, every = by_name.get("as_built"), by_name.get("all")
    if base is None or every is None:
        return None
    lines = [("error at tt, as built", base[f"{kind}_tt"])]
    single = [row for row in rows if row["variant"].name not in ("as_built", "all")]
    for row in single:
        drift = row[f"{kind}_drift"]
        lines.append((f"share: {row['variant'].label}", None if drift is None else -drift))
    explained = [value for _, value in lines[1:]]
    total = None if None in explained else sum(explained)
    left = difference(every[f"{kind}_slow_hot"], every[f"{kind}_tt"])
    drift_all = every[f"{kind}_drift"]
    interaction = None if total is None or drift_all is None else -drift_all - total
    lines.append(("sum of the shares", total))
    lines.append(("interaction of the parts", interaction))
    lines.append(("left with every part ideal", left))
    lines.append(("error at slow_hot, as built", base[f"{kind}_slow_hot"]))
    return lines


def cell(value, digits=2):
    return "no figure" if value is None else f"{value:.{digits}f}"


def rst_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def render(results, missing, measured, origin, checks, cpu, variants=VARIANTS):
    """The generated doc/substitutions.rst."""
    rows = terms(results, variants)
    made = {origin.get(variant.name, "an unrecorded tree") for variant in variants}
    on = f" on {made.pop()}" if len(made) == 1 else " on the trees listed under Runs"
    lines = [
        f".. Generated by ``{COMMAND}`` (frontend/substitutions.py) and committed as generated. Do not edit by hand.",
        "",
        "Substitutions in the gain estimate",
        "==================================",
        "",
        "Each row below is the estimate bench run in a scratch copy of the project",
        "under build/substitutions, with one part of the test mode made ideal. The",
        "ideal detector is a behavioural square law with no offset that keeps the",
        "drawn detector's load on din. The ideal switches are voltage-controlled",
        "switches of 0.01 ohm with no capacitance. The ideal C_N is one capacitor of",
        "the inverted oxide's value at tt. The divider's wiring is every extracted",
        "capacitor of injector_caps that ends on n or m. The last row makes every",
        "part ideal at once, the tone and the step included.",
        "",
        f"The runs are those of ``{COMMAND}``{on}, at tt and slow_hot on",
        "the nominal design (``--samples 0``, no mismatch), one ngspice thread each.",
        f"The estimate is K + (20/p) log10(V_A/V_B) with K = {OFFSET_DB:.2f} dB and",
        f"p = {LAW_EXPONENT:.3f} from frontend/estimate.py, and p = 2 for the ideal detector.",
        "The error is the estimate less S21, signed and without the oxide term",
        "that the gain_estimate row adds. The offset-free error takes the no-tone",
        "reading off both readings first.",
        "",
        "Errors",
        "------",
        "",
    ]
    header = ["Part made ideal", "tt", "tt, offset-free", "slow_hot", "slow_hot, offset-free"]
    body = [[row["variant"].label] + [cell(row[key]) for key in (
        "error_tt", "free_error_tt", "error_slow_hot", "free_error_slow_hot")] for row in rows]
    lines += rst_table(header, body)
    lines += ["", "All figures are errors in dB.", ""]

    lines += [
        "Terms",
        "-----",
        "",
        "Each term is the change of the error against as built at the same corner.",
        "A tester's K is taken at tt, so the change that matters at slow_hot is",
        "the last two columns, the change at slow_hot less that at tt.",
        "",
    ]
    header = ["Part made ideal", "tt", "slow_hot", "slow_hot, offset-free", "slow_hot less tt",
              "slow_hot less tt, offset-free"]
    body = [[row["variant"].label] + [cell(row[key]) for key in (
        "error_change_tt", "error_change_slow_hot", "free_error_change_slow_hot", "error_drift",
        "free_error_drift")] for row in rows if row["variant"].name != "as_built"]
    lines += rst_table(header, body)
    lines += ["", "All figures are changes in dB. The tone's row keeps the drawn detector, so its",
              "change holds the detector's law at the lower level as well as the LNA's compression.", ""]

    raw, free = accounting(rows, "error"), accounting(rows, "free_error")
    lines += ["Error at slow_hot", "-----------------", ""]
    if raw is None:
        lines += ["No account can be given without the as-built and all-ideal rows.", ""]
    else:
        lines += [
            "The as-built error at slow_hot is split below into the error that tt",
            "itself reads, each part's share (what making it ideal takes away once K",
            "is taken again at tt), the interaction of the parts (the all-ideal row",
            "against the sum of the shares) and what is left with every part ideal.",
            "The error at tt, the sum of the shares, the interaction and what is left",
            "add up to the as-built error at slow_hot.",
            "",
        ]
        header = ["Line", "Error (dB)", "Offset-free (dB)"]
        body = [[name, cell(value), cell(value_free)] for (name, value), (_, value_free) in zip(raw, free)]
        lines += rst_table(header, body)
        lines.append("")
        values = dict(raw)
        if None not in values.values():
            lines += [
                f"As built, slow_hot reads {values['error at slow_hot, as built']:.2f} dB against "
                f"{values['error at tt, as built']:.2f} dB at tt.",
                f"The parts made ideal one at a time account for {values['sum of the shares']:.2f} dB of the",
                f"difference and their interaction for {values['interaction of the parts']:.2f} dB. With every "
                f"part ideal, {values['left with every part ideal']:.2f} dB",
                "is still left between slow_hot and tt.",
                "",
            ]

    lines += ["Readings", "--------", ""]
    header = ["Part made ideal", "Corner", "V_A (mV)", "V_B (mV)", "No tone (mV)", "S21 (dB)", "Estimate (dB)"]
    body = []
    for variant in variants:
        for corner in CORNERS:
            run = results.get((variant.name, corner))
            if run is None:
                body.append([variant.label, corner] + ["no figure"] * 5)
                continue
            body.append([variant.label, corner, f"{run['va_mv']:.3f}", f"{run['vb_mv']:.3f}",
                         f"{run['offset_mv']:.3f}", f"{run['s21_db']:.2f}", f"{run['estimate']:.2f}"])
    lines += rst_table(header, body)
    lines.append("")

    if measured:
        lines += ["The ideal detector loads din with the drawn detector's admittance at",
                  "each corner, and the ideal C_N takes the oxide's value at tt at both",
                  "corners. Both come from AC runs at 2.45 GHz in a copy of their own",
                  "(substitutions/din_load.sp in reading A, substitutions/cn_load.sp).",
                  ""]
        header = ["Corner", "din load (fF)", "din load in parallel (kohm)", "C_N (fF)", "C_N in series (ohm)"]
        body = [[corner, f"{values['din_load_ff']:.1f}", f"{values['din_load_kohm']:.3f}", f"{values['cn_ff']:.1f}",
                 f"{values['cn_series_ohm']:.3f}"] for corner, values in measured.items()]
        lines += rst_table(header, body)
        lines.append("")

    lines += ["Deck checks", "-----------", "",
              "After each run the deck that ngspice ran and its cells are read back, and",
              "every edit must be there in its own rows and nowhere else.", ""]
    for variant in variants:
        problems, notes = checks[variant.name]
        made = [note for note in notes if ": made" in note]
        bare = [note.split(": ", 1)[1] for note in made]
        if bare and len(bare) == len(CORNERS) * len(set(bare)):
            made = list(dict.fromkeys(bare))
            made[0] = f"{' and '.join(CORNERS)}: {made[0]}"
        if problems:
            lines.append(f"* {variant.label}: failed, {'; '.join(problems)}.")
        elif made:
            lines.append(f"* {variant.label}: passed, {'; '.join(made)}.")
        else:
            lines.append(f"* {variant.label}: passed, with no edit found.")
    lines.append("")

    lines += ["Runs", "----", ""]
    header = ["Part made ideal", "Made on", "ngspice runs", "CPU (s)"]
    body = []
    if cpu.get("loads") is not None or measured:
        body.append(["din load and C_N", "", "4", cell(cpu.get("loads"), 0)])
    body += [[variant.label, origin.get(variant.name, "an unrecorded tree"), str(len(CORNERS)),
              cell(cpu.get(variant.name), 0)] for variant in variants]
    known = [value for value in cpu.values() if value is not None]
    body.append(["total", "", str(4 + len(CORNERS) * len(variants)), cell(sum(known), 0) if known else "no figure"])
    lines += rst_table(header, body)
    lines += ["", "CPU time is user and system time of each signoff sim, its ngspice runs",
              "and post scripts included, on a machine shared with other work.", ""]

    if missing:
        lines += ["Missing runs", "------------", ""]
        lines += [f"* {variant}, {corner}: {text}" for variant, corner, text in missing]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    actions = parser.add_subparsers(dest="action", required=True)
    run = actions.add_parser("run")
    run.add_argument("variants", nargs="*", metavar="VARIANT", help=", ".join(BY_NAME))
    run.add_argument("--jobs", type=int, default=1, help="cores for each signoff sim")
    run.add_argument("--reuse-loads", action="store_true", help="take din's load and C_N from the last load runs")
    table = actions.add_parser("table")
    table.add_argument("output")
    options = parser.parse_args(argv)

    unknown = [name for name in getattr(options, "variants", []) if name not in BY_NAME]
    if unknown:
        parser.error(f"unknown variant {', '.join(unknown)}; the variants are {', '.join(BY_NAME)}")

    try:
        if options.action == "run":
            os.makedirs(ROOT, exist_ok=True)
            measured = read_loads() if options.reuse_loads else measure(options.jobs)
            status = 0
            for name in options.variants or list(BY_NAME):
                try:
                    run_variant(BY_NAME[name], measured, options.jobs)
                except SpiceDataError as error:
                    print(f"error: substitution {name}: {error}", file=sys.stderr)
                    status = 1
            return status

        measured = read_loads()
        results, missing = gather(ROOT)
        origin = origins(ROOT)
        checks = {variant.name: read_checks(ROOT, variant) for variant in VARIANTS}
        cpu = {name: read_cpu(ROOT, name) for name in ["loads"] + list(BY_NAME)}
        write(options.output, render(results, missing, measured, origin, checks, cpu))
    except (SpiceDataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = False
    for variant, corner, text in missing:
        print(f"substitution {variant} at {corner}: {text}", file=sys.stderr)
        failed = True
    for name, (problems, _) in checks.items():
        for problem in problems:
            print(f"substitution {name}, deck check: {problem}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
