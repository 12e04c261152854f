"""Estimate bench at one listed mismatch seed for each sample of the row."""

import os
import re
import sys

from . import estimate
from .model_bench import deck_text, environment, run_deck
from .spicedata import SpiceDataError, main_guard, report

# Seeds 17, 19, 25, 37, 81 and 98 are the ends of the offset bench's 100 samples
# at tt on the design of a4f8ec8, whose estimate missed at them. The rest are the
# ends of the same run on the present design (signoff sim of the offset bench at
# tt, 100 samples, on commit b916f24): 39, 79 and 53 read -2.59 to -1.84 mV and
# 61 and 63 read +2.81 and +2.73 mV. Sample N of the row runs the Nth seed.
SEEDS = (17, 19, 25, 37, 81, 98, 39, 79, 53, 61, 63)

SOURCE = "benches/estimate.sp"
FIGURES = ("error_db", "offset_mv", "va_mv", "vb_mv", "estimate_db", "s21_db")
SEED_LINE = re.compile(r"^\.option seed=\d+", re.IGNORECASE | re.MULTILINE)
MISMATCH_ON = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)

# ngspice loses one of the last parameters when a parameter is defined twice,
# so signoff's own decks end in a line of unused ones, and ours do too.
SPARE_PARAMETERS = ".param " + " ".join(f"signoff_spare{number}=0" for number in range(100))


def seed_for(sample, seeds=SEEDS):
    """The seed that a sample of the row runs, sample 1 being the first listed."""
    try:
        index = int(sample)
    except ValueError:
        raise SpiceDataError(f"the sample is {sample!r}; mismatch is off unless the row has samples") from None
    if not 1 <= index <= len(seeds):
        raise SpiceDataError(f"sample {index} has no seed: the list holds {len(seeds)}, so the row's samples must be {len(seeds)}")
    return seeds[index - 1]


def seeded_header(text, seed):
    """The corner's header with its seed line set to seed."""
    if not MISMATCH_ON.search(text):
        raise SpiceDataError("the header has mismatch off; the row needs samples")
    found = SEED_LINE.findall(text)
    if len(found) != 1:
        raise SpiceDataError(f"the header has {len(found)} seed lines, not one")
    return SEED_LINE.sub(f".option seed={seed}", text)


def repeated_parameters(header):
    """The header's .param lines as signoff repeats them after the control block.

    signoff's decks close with the corner's parameters, then the models', then
    the spare line. The repetition is kept, so that the draw is the one that
    signoff makes for the same seed.
    """
    lines = [line.strip() for line in header.splitlines()]
    seed_lines = [index for index, line in enumerate(lines) if SEED_LINE.match(line)]
    if len(seed_lines) != 1:
        raise SpiceDataError(f"the header has {len(seed_lines)} seed lines, not one")
    where = seed_lines[0]
    corner = [line for line in lines[where:] if line.lower().startswith(".param")]
    models = [line for line in lines[:where] if line.lower().startswith(".param")]
    if not corner or not models:
        raise SpiceDataError("the header has no corner or model parameters to repeat")
    return corner + models + [SPARE_PARAMETERS]


def seeded_deck(header_path, header_text, netlist):
    """The estimate deck on the seeded header, closed as signoff closes its own."""
    lines = deck_text(SOURCE, header_path, netlist).rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise SpiceDataError(f"{SOURCE} does not end in .end")
    return "\n".join(lines[:-1] + repeated_parameters(header_text) + [".end"]) + "\n"


def run_seed(seed, header_text, netlist, folder):
    """Run the estimate deck at one seed in its own folder.

    Returns the figures that the bench gave, and the error that stopped it
    or None. Readings that can give no estimate still come with S21.
    """
    os.makedirs(folder)
    header_path = os.path.join(folder, "header.spice")
    seeded = seeded_header(header_text, seed)
    with open(header_path, "w") as handle:
        handle.write(seeded)
    run_deck("estimate", seeded_deck(header_path, seeded, netlist), folder)
    values = {}
    try:
        for name, value in estimate.figures(folder):
            values[name] = value
    except SpiceDataError as error:
        return values, error
    return values, None


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        seeds = tuple(int(word) for word in arguments) or SEEDS
    except ValueError:
        raise SpiceDataError(f"seeds must be whole numbers: {' '.join(arguments)}") from None

    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    seed = seed_for(os.environ.get("SIGNOFF_SEED", ""), seeds)

    # Without signoff's start-up file, ngspice draws other mismatch for the same seed.
    startup = os.path.join(environment("SPICE_USERINIT_DIR"), ".spiceinit")
    if not os.path.isfile(startup):
        raise SpiceDataError(f"{startup} is missing; the draw would not be signoff's")

    try:
        with open(header) as handle:
            header_text = handle.read()
    except OSError as error:
        raise SpiceDataError(f"cannot read {header}: {error}") from error

    values, failure = run_seed(seed, header_text, netlist, os.path.join(folder, f"seed_{seed}"))
    report("seed", seed)
    for name in FIGURES:
        if name in values:
            report(name, values[name])
    if failure is not None:
        raise failure


if __name__ == "__main__":
    main_guard(main)
