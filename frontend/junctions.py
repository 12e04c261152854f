"""Magic's leaf netlist with junctions set to the drawn diffusion and parallel fingers merged, run with $PYTHON_EXE."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__(?:special_|esd_)?([np])fet_\w+$", re.IGNORECASE)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$", re.IGNORECASE)
NO_DIFFUSION = re.compile(
    r"^sky130_fd_pr__(?:cap_mim_m3_[12]|cap_vpp_\w+|res_(?:x?high|generic)_po\w*|res_generic_m\d)$",
    re.IGNORECASE)
USAGE = "usage: python -m frontend.junctions LAYOUT.gds EXTRACTED.spice OUT.spice"
JUNCTION_KEYS = ("ad", "as", "pd", "ps")

# the kit subcircuit's own count, which its mismatch sigma divides by sqrt(count)
KIT_COUNT = {"fet": "mult", "mim": "mf"}

# sky130 GDS layers (layer, datatype)
DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
NSDM, PSDM = (93, 44), (94, 20)
DNW = (64, 18)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
METALS = [(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]
VIAS = [(68, 44), (69, 44), (70, 44), (71, 44)]
CAPM, CAPM2 = (89, 44), (97, 44)
TEXT_PURPOSES = (5, 16)


class JunctionError(Exception):
    pass


@dataclass
class Terminal:
    line: int
    side: str
    net: str
    bulk: str
    polarity: str
    width: float
    count: int


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


# netlist

def logical_lines(text):
    """Physical lines joined at '+' continuations, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines()):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number, raw])
    return lines


def parse_instance(line):
    tokens = line.split()
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_param < 3:
        raise JunctionError(f"can't read the instance '{line}'")
    params = {}
    for token in tokens[first_param:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise JunctionError(f"can't read '{token}' in '{line}'")
        params[key.lower()] = value
    return Device(tokens[0], tokens[1:first_param - 1], tokens[first_param - 1], params)


def number(device, key):
    try:
        return float(device.params[key])
    except KeyError:
        raise JunctionError(f"{device.name} has no {key}") from None
    except ValueError:
        raise JunctionError(f"{device.name} has {key}={device.params[key]}, not a number") from None


def device_count(device, kind):
    """How many devices one instance stands for.

    m multiplies the instance in ngspice, and the kit's count sets its
    mismatch sigma, so the two must agree. An m alone would give N devices
    the mismatch of one.
    """
    kit_count = KIT_COUNT[kind]
    count = number(device, "m") if "m" in device.params else 1.0
    own = number(device, kit_count) if kit_count in device.params else 1.0
    if count != own:
        raise JunctionError(f"{device.name} is multiplied by m={count:g} but has {kit_count}={own:g}")
    if count < 1 or count != int(count):
        raise JunctionError(f"{device.name} stands for {count:g} devices")
    return int(count)


def read_netlist(text):
    """The subcircuit's name, its logical lines and the MOSFET terminals on each diffusion."""
    lines = logical_lines(text)
    subcircuits = [line for _, line in lines if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1:
        raise JunctionError(f"expected one flat .subckt, found {len(subcircuits)}")
    name = subcircuits[0].split()[1]

    devices = {}
    terminals = []
    inside = False
    for index, (_, line) in enumerate(lines):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            inside = True
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if not inside or not stripped or stripped.startswith("*"):
            continue
        letter = lowered[0]
        if letter in "cr":
            continue
        if letter != "x":
            raise JunctionError(f"can't account for the element '{stripped}'")

        device = parse_instance(stripped)
        kind = MOSFET.match(device.model)
        if not kind:
            if NO_DIFFUSION.match(device.model):
                continue
            raise JunctionError(f"{device.name}: no rule for the diffusion of a {device.model}")
        if len(device.nodes) != 4:
            raise JunctionError(f"{device.name} has {len(device.nodes)} nodes, not d g s b")
        count = device_count(device, "fet")
        for key in JUNCTION_KEYS:
            number(device, key)

        # Width and junctions are both whole-device figures in BSIM4, also for
        # nf > 1, so a device's share needs no scaling by nf.
        width = number(device, "w")
        if width <= 0:
            raise JunctionError(f"{device.name} has w={width}")
        drain, _, source, bulk = device.nodes
        devices[index] = device
        for side, net in (("d", drain), ("s", source)):
            terminals.append(Terminal(index, side, net, bulk, kind.group(1).lower(), width, count))
    if inside:
        raise JunctionError(f"{name} has no .ends")
    return name, lines, devices, terminals


# correction

def diffusion_key(terminal, drawn):
    """(net, polarity, bulk) of a terminal's diffusion, bulk None outside an isolated p-well."""
    key = (terminal.net.lower(), terminal.polarity, terminal.bulk.lower())
    return key if key in drawn else key[:2] + (None,)


def junction_sums(devices, terminals, drawn):
    """Sum of the extracted area and perimeter on each diffusion."""
    sums = {}
    for terminal in terminals:
        device = devices[terminal.line]
        area = number(device, "a" + terminal.side)
        perimeter = number(device, "p" + terminal.side)
        key = diffusion_key(terminal, drawn)
        total = sums.setdefault(key, [0.0, 0.0, 0.0, 0])
        total[0] += area * terminal.count
        total[1] += perimeter * terminal.count
        total[2] += terminal.width * terminal.count
        total[3] += terminal.count
    return sums


def share_junctions(devices, terminals, drawn):
    """Set each terminal to its width's share of its net's drawn diffusion."""
    # Magic can put a net's whole diffusion on one device on top of each
    # finger's own share, so its figures are replaced, not corrected.
    groups = {}
    for terminal in terminals:
        groups.setdefault(diffusion_key(terminal, drawn), []).append(terminal)

    missing = sorted(set(groups) - set(drawn), key=str)
    if missing:
        raise JunctionError("terminals on nets with no drawn diffusion of their type: "
                            + ", ".join(f"{net} ({kind})" for net, kind, _ in missing))
    unused = sorted(set(drawn) - set(groups), key=str)
    if unused:
        raise JunctionError("drawn diffusion that no extracted device touches: "
                            + ", ".join(f"{net} ({kind})" for net, kind, _ in unused))

    for key, members in groups.items():
        area, perimeter = drawn[key]
        bulks = {terminal.bulk.lower() for terminal in members}
        if len(bulks) != 1:
            raise JunctionError(f"{key[0]} sits on more than one bulk ({', '.join(sorted(bulks))}), "
                                "so its drawn diffusion can't be split")
        gate_edge = sum(terminal.width * terminal.count for terminal in members)

        # BSIM4 with permod = 1 takes each terminal's gate edge out of its
        # perimeter and clips the rest at zero, so a drawn perimeter shorter
        # than the gate edges means the terminals are not this diffusion's.
        if perimeter < gate_edge * (1 - 1e-6):
            raise JunctionError(f"{key[0]}: drawn perimeter {perimeter:.4g} um is shorter than "
                                f"its {gate_edge:.4g} um of gate edge")
        for terminal in members:
            share = terminal.width / gate_edge
            params = devices[terminal.line].params
            params["a" + terminal.side] = f"{area * share:.6g}"
            params["p" + terminal.side] = f"{perimeter * share:.6g}"


def instance_line(device):
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return " ".join([device.name, *device.nodes, device.model, params])


def write_netlist(lines, devices, title=None):
    out = []
    for index, (line_number, line) in enumerate(lines):
        if index in devices:
            line = instance_line(devices[index])
        if line is not None:
            out.append(line)
        if line_number == 0 and title:
            out.append(title)
    return "\n".join(out) + "\n"


# parallel devices

def parallel_key(device, kind):
    """What two instances must share to be one instance of their summed count."""
    values = {}
    for key in device.params:
        if key not in ("m", KIT_COUNT[kind]):
            values[key] = number(device, key)
    nodes = [node.lower() for node in device.nodes]
    if kind == "mim":
        return kind, device.model.lower(), tuple(nodes), tuple(sorted(values.items()))

    # drain and source trade places together with their junctions
    drain, gate, source, bulk = nodes
    forward = (drain, source, *(values[key] for key in ("ad", "pd", "as", "ps")))
    reverse = (source, drain, *(values[key] for key in ("as", "ps", "ad", "pd")))
    rest = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTION_KEYS))
    return kind, device.model.lower(), gate, bulk, min(forward, reverse), rest


def merge_parallel(lines):
    """Logical lines with identical parallel MOSFETs and MIMs folded into one instance each.

    Returns the lines, with None where an instance went into another, and
    the merged instances by line.
    """
    groups = {}
    inside = False
    for index, (_, line) in enumerate(lines):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        elif inside and lowered.startswith("x"):
            device = parse_instance(stripped)
            if MOSFET.match(device.model):
                kind, terminals = "fet", 4
            elif MIM.match(device.model):
                kind, terminals = "mim", 2
            else:
                continue
            if len(device.nodes) != terminals:
                raise JunctionError(f"{device.name} has {len(device.nodes)} nodes, not {terminals}")
            for key in JUNCTION_KEYS if kind == "fet" else ():
                number(device, key)
            key = parallel_key(device, kind)
            groups.setdefault(key, []).append((index, device, device_count(device, kind)))

    # The merged instance takes the first one's name and orientation.
    merged = {}
    lines = [list(line) for line in lines]
    for key, members in groups.items():
        kind = key[0]
        first, device, _ = members[0]
        count = sum(count for _, _, count in members)
        params = {name: value for name, value in device.params.items() if name not in ("m", KIT_COUNT[kind])}
        if count > 1:
            params.update({"m": str(count), KIT_COUNT[kind]: str(count)})
        merged[first] = Device(device.name, device.nodes, device.model, params)
        for index, _, _ in members[1:]:
            lines[index][1] = None
    return lines, merged


def correct(text, drawn):
    """The corrected netlist and one row per diffusion: net, polarity, extracted and drawn figures."""
    name, lines, devices, terminals = read_netlist(text)
    before = junction_sums(devices, terminals, drawn)
    share_junctions(devices, terminals, drawn)
    after = junction_sums(devices, terminals, drawn)

    rows = []
    for key in sorted(before, key=str):
        area, perimeter = drawn[key]
        for column, target in ((0, area), (1, perimeter)):
            if abs(after[key][column] - target) > 1e-4 * max(1.0, target):
                raise JunctionError(f"{key[0]}: the shares add to {after[key][column]:.6g}, not {target:.6g}")
        extracted_area, extracted_perimeter, gate_edge, count = before[key]
        net = key[0] if key[2] is None else f"{key[0]} ({key[2]} well)"
        rows.append((net, key[1], count, gate_edge, extracted_area, extracted_perimeter, area, perimeter))

    # Identical fingers in parallel become one instance with m and the kit's
    # count, which takes rf_pair from 154 instances to 10. The kit draws one
    # mismatch for a merged instance, with the sigma of all its fingers
    # together, so the mismatch is that of separate fingers in its
    # statistics, not draw for draw.
    lines, merged = merge_parallel(logical_lines(write_netlist(lines, devices)))
    title = ("* generated by frontend/junctions.py: junction areas and perimeters set to the drawn diffusion,"
             " identical parallel devices merged")
    return name, write_netlist(lines, merged, title), rows


# layout

def drawn_diffusion(gds, cell_name):
    """Area (um2) and perimeter (um) of the source and drain diffusion of each labelled net.

    Keys are (net, polarity, bulk). An n diffusion inside a deep n-well sits in
    that isolated p-well, whose bulk is the one net its p-taps carry; elsewhere
    the bulk is None and the netlist's terminals name it.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise JunctionError(f"{gds} has no cell {cell_name}")
    cell.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def shapes(spec, name):
        return extractor.make_layer(layout.layer(*spec), name)

    def texts(spec, name):
        return extractor.make_text_layer(layout.layer(*spec), name)

    diff, tap, poly = shapes(DIFF, "diff"), shapes(TAP, "tap"), shapes(POLY, "poly")
    licon, li, mcon = shapes(LICON, "licon"), shapes(LI, "li"), shapes(MCON, "mcon")
    metals = [shapes(spec, f"met{level + 1}") for level, spec in enumerate(METALS)]
    vias = [shapes(spec, f"via{level + 1}") for level, spec in enumerate(VIAS)]
    plates = {2: shapes(CAPM, "capm"), 3: shapes(CAPM2, "capm2")}

    source_drain = diff - poly
    extractor.register(source_drain, "source_drain")
    for layer in (source_drain, tap, poly, licon, li, mcon, *metals):
        extractor.connect(layer)
    for layer in (source_drain, tap, poly, li):
        extractor.connect(licon, layer)
    extractor.connect(li, mcon)
    extractor.connect(mcon, metals[0])

    # A via on a MIM's top plate lands on the plate, not on the metal under it.
    for level, via in enumerate(vias):
        upper = metals[level + 1]
        if level in plates:
            on_plate = via & plates[level]
            beside = via - plates[level]
            extractor.register(on_plate, f"via{level + 1}_plate")
            extractor.register(beside, f"via{level + 1}_metal")
            for layer in (on_plate, beside, plates[level]):
                extractor.connect(layer)
            extractor.connect(plates[level], on_plate)
            extractor.connect(on_plate, upper)
            extractor.connect(metals[level], beside)
            extractor.connect(beside, upper)
        else:
            extractor.connect(via)
            extractor.connect(metals[level], via)
            extractor.connect(via, upper)

    conductors = {LI[0]: li, POLY[0]: poly, **{spec[0]: metal for spec, metal in zip(METALS, metals)}}
    for layer_number, conductor in conductors.items():
        for purpose in TEXT_PURPOSES:
            extractor.connect(conductor, texts((layer_number, purpose), f"text{layer_number}_{purpose}"))
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell_name)
    implants = {"n": db.Region(cell.begin_shapes_rec(layout.layer(*NSDM))),
                "p": db.Region(cell.begin_shapes_rec(layout.layer(*PSDM)))}
    unit = layout.dbu

    # each isolated p-well and the net of its p-taps
    wells = []
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*DNW))).merged().each():
        well = db.Region(polygon)
        owners = set()
        for net in circuit.each_net():
            taps = extractor.shapes_of_net(net, tap, True) & implants["p"] & well
            if not taps.is_empty():
                owners.add(net.name or "")
        if len(owners) != 1 or "" in owners:
            raise JunctionError(f"the deep n-well at {well.bbox().to_dtype(unit)} has p-taps on "
                                f"{sorted(owners) or 'no net'}, not on one labelled net")
        wells.append((well, owners.pop().lower()))

    drawn = {}
    for net in circuit.each_net():
        region = extractor.shapes_of_net(net, source_drain, True).merged()
        if region.is_empty():
            continue
        where = f"diffusion at {region.bbox().to_dtype(unit)}"
        if not net.name:
            raise JunctionError(f"{where} is on a net with no label")
        if "," in net.name:
            raise JunctionError(f"{where} carries more than one label ({net.name})")
        if not (region & implants["n"] & implants["p"]).is_empty():
            raise JunctionError(f"{where} ({net.name}) is under both implants")
        if not (region - implants["n"] - implants["p"]).is_empty():
            raise JunctionError(f"{where} ({net.name}) is under neither implant")
        for polarity, implant in implants.items():
            rest = region & implant
            parts = []
            if polarity == "n":
                for well, bulk in wells:
                    parts.append((bulk, rest & well))
                    rest = rest - well
            parts.append((None, rest))
            for bulk, part in parts:
                if part.is_empty():
                    continue
                key = (net.name.lower(), polarity, bulk)
                if key in drawn:
                    raise JunctionError(f"two nets are labelled {net.name}")
                drawn[key] = (part.area() * unit * unit, part.perimeter() * unit)
    return drawn


def format_rows(rows):
    header = ("net", "type", "terminals", "gate edge um", "extracted um2", "extracted um",
              "drawn um2", "drawn um")
    lines = ["  ".join(f"{title:>13}" for title in header)]
    for net, polarity, count, gate_edge, *figures in rows:
        cells = [net, polarity, str(count), f"{gate_edge:.2f}", *(f"{value:.3f}" for value in figures)]
        lines.append("  ".join(f"{cell:>13}" for cell in cells))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise JunctionError(USAGE)
    gds, extracted, out = (Path(arg) for arg in argv)
    for path in (gds, extracted):
        if not path.is_file():
            raise JunctionError(f"{path} is missing")
    text = extracted.read_text()
    name, _, _, _ = read_netlist(text)
    name, netlist, rows = correct(text, drawn_diffusion(gds, name))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist)
    print(f"{name}: {out}")
    print(format_rows(rows))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except JunctionError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
