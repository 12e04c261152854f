"""doc/seeds.rst from the runs of make seeds, the tree they ran on, and the draw check of make seeds-draw."""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
import tomllib

from .seeds import FIGURES, SEEDS
from .spicedata import SpiceDataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "seeds/seeds.toml"
ROW = "gain_estimate_seeds"
TITLE = "Gain estimate at the widest offset seeds"
BENCH = "seeds"
DRAW_BENCH = "seeds_draw"
DRAW_SAMPLES = (1, 2)
READINGS = ("offset_mv", "va_mv", "vb_mv", "s21_db")
ESTIMATE = tuple(name for name in FIGURES if name not in READINGS)
COLUMNS = (("Seed", None), ("Offset (mV)", "offset_mv"), ("V_A (mV)", "va_mv"), ("V_B (mV)", "vb_mv"),
           ("S21 (dB)", "s21_db"), ("Estimate (dB)", "estimate_db"), ("Error (dB)", "error_db"))


def read_log(path):
    """The 'name = number' lines of a command's log, and its 'error:' lines."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise SpiceDataError(f"cannot read {path}: {error}") from error
    values, errors = {}, []
    for line in lines:
        if line.startswith("error: "):
            errors.append(line[len("error: "):])
            continue
        name, separator, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not separator or not name.isidentifier() or not math.isfinite(value):
            raise SpiceDataError(f"{path}: cannot read the line {line!r}")
        if name in values:
            raise SpiceDataError(f"{path} prints {name} twice")
        values[name] = value
    return values, errors


def read_figures(path, names):
    """The figures of a run that stopped on no error, which must hold every one of names."""
    values, errors = read_log(path)
    if errors:
        raise SpiceDataError(f"{path}: {errors[0]}")
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceDataError(f"{path} has no {', '.join(missing)}")
    return values


def seed_figures(path):
    """One seed's figures. Readings that gave no estimate keep the error under 'failure'."""
    values, errors = read_log(path)
    missing = [name for name in ("seed",) + READINGS if name not in values]
    if missing:
        raise SpiceDataError(f"{path} has no {', '.join(missing)}" + (f" ({errors[0]})" if errors else ""))
    present = [name for name in ESTIMATE if name in values]
    if len(present) == len(ESTIMATE) and not errors:
        return values
    if not present and len(errors) == 1:
        return dict(values, failure=errors[0])
    raise SpiceDataError(f"{path} has {', '.join(present) or 'no estimate'} and {len(errors)} errors")


def sample_folder(run, bench, corner, sample):
    return os.path.join(run, "spec", bench, f"{corner}_sample_{sample}")


def corner_figures(run, corner, seeds=SEEDS):
    """Each seed's figures at one corner, from the command log of the sample that ran it."""
    found = {}
    for sample, seed in enumerate(seeds, start=1):
        path = os.path.join(sample_folder(run, BENCH, corner, sample), "command.log")
        values = seed_figures(path)
        if values["seed"] != seed:
            raise SpiceDataError(f"{path} ran seed {values['seed']:g}, not {seed}")
        found[seed] = values
    return found


def worst(figures):
    """The seed with the largest error, and that error, None for a seed that gave no estimate."""
    if not figures:
        raise SpiceDataError("no seed to judge")

    def badness(seed):
        values = figures[seed]
        return (1, 0.0) if "failure" in values else (0, values["error_db"])

    seed = max(figures, key=badness)
    return seed, figures[seed].get("error_db")


def is_missed(error, limit):
    return error is None or error > limit


def row_limit(config=os.path.join(ROOT, CONFIG)):
    """The max of the seeded row, and a check that its samples cover the list."""
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceDataError(f"cannot read {config}: {error}") from error
    rows = [row for row in settings.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SpiceDataError(f"{config} has no single row {ROW} with a max")
    if rows[0].get("samples") != len(SEEDS):
        raise SpiceDataError(f"{config}: {ROW} has {rows[0].get('samples')} samples for {len(SEEDS)} seeds")
    return float(rows[0]["max"])


def git(*words, env=None):
    try:
        return subprocess.run(["git", *words], cwd=ROOT, check=True, capture_output=True, text=True,
                              env=env).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SpiceDataError(f"git {' '.join(words)} failed: {error}") from error


def source():
    """The commit checked out and the tree of the files as they stand, untracked ones included."""
    with tempfile.TemporaryDirectory() as scratch:
        environment = dict(os.environ, GIT_INDEX_FILE=os.path.join(scratch, "index"))
        git("read-tree", "HEAD", env=environment)
        git("add", "-A", env=environment)
        tree = git("write-tree", env=environment)
    return {"commit": git("rev-parse", "HEAD"), "tree": tree, "commit_tree": git("rev-parse", "HEAD^{tree}")}


def read_source(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise SpiceDataError(f"cannot read {path}: {error}") from error
    if not isinstance(record, dict) or any(not isinstance(record.get(key), str) or not record[key]
                                           for key in ("commit", "tree", "commit_tree")):
        raise SpiceDataError(f"{path} does not name a commit and a tree")
    return record


def source_text(record):
    tree = f"tree {record['tree'][:12]}"
    if record["tree"] == record["commit_tree"]:
        return f"commit {record['commit'][:12]} ({tree}, the commit's own)"
    return f"commit {record['commit'][:12]} with changes that were not committed ({tree})"


def table(rows):
    """A simple reStructuredText table."""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def error_text(error):
    return "no estimate" if error is None else f"{error:.2f}"


def figure_text(values, name):
    if name not in values:
        return "none"
    return f"{values[name]:.3f}" if name.endswith("_mv") else f"{values[name]:.2f}"


def render(tables, limit, command, record):
    """The document, and the (corner, seed, error) of every missed seed, error None where there is no estimate."""
    seeds = ", ".join(str(seed) for seed in SEEDS)
    lines = [
        f".. Generated by ``{command}`` (frontend/seeds_table.py) and committed as generated. Do not edit by hand.",
        "",
        TITLE,
        "=" * len(TITLE),
        "",
        "The locked gain_estimate row runs mismatch seeds 1 to 8. Here the estimate",
        f"bench runs unchanged at the seeds listed in frontend/seeds.py ({seeds}),",
        "each of which drew a no-tone offset at the ends of the offset bench's 100",
        "samples at tt on the design that frontend/seeds.py names for it. A seed's draw",
        "follows the devices of the netlist, so a seed that drew a wide offset on one",
        "design need not on another, and the offset column gives each seed's own.",
        "Each seed is drawn as signoff",
        "draws it for the estimate bench (``make seeds-draw`` holds the two against",
        "each other at seeds 1 and 2), and is run in its own folder on one ngspice",
        "thread. CI never runs seeds/seeds.toml.",
        "",
        f"The runs are those of ``{command}`` on",
        f"{source_text(record)}, one ``signoff sim seeds/seeds.toml seeds``",
        "for each corner. The offset is the",
        "reading with no tone, V_A and V_B are readings A and B at full level, and",
        "the error is the estimate less S21 in magnitude, with the oxide's 0.31 dB",
        f"added as in the gain_estimate row. An error over {limit:g} dB, the limit of",
        f"the {ROW} row, is marked as missed, and so is a seed whose readings give",
        "no estimate.",
        "",
        "Worst error",
        "-----------",
        "",
    ]
    summary = [("Corner", "Seed", "Error (dB)", "Status")]
    for corner, figures in tables.items():
        seed, error = worst(figures)
        summary.append((corner, str(seed), error_text(error), "missed" if is_missed(error, limit) else "met"))
    lines += table(summary)

    missed = []
    for corner, figures in tables.items():
        lines += ["", corner, "-" * len(corner), ""]
        rows = [tuple(title for title, _ in COLUMNS) + ("Status",)]
        notes = []
        for seed, values in figures.items():
            error = values.get("error_db")
            if is_missed(error, limit):
                missed.append((corner, seed, error))
            if "failure" in values:
                notes.append(f"Seed {seed} gives no estimate, because the bench stopped with"
                             f" \"{values['failure']}\".")
            cells = [str(seed)] + [figure_text(values, name) for _, name in COLUMNS[1:]]
            rows.append(tuple(cells) + ("missed" if is_missed(error, limit) else "met",))
        lines += table(rows)
        if notes:
            lines += [""] + notes
    return "\n".join(lines) + "\n", missed


def compare_draw(run, corner="tt"):
    """Pairs of differing figures between the estimate bench's samples and the seeded command at the same seeds."""
    differing = []
    for sample in DRAW_SAMPLES:
        own = read_figures(os.path.join(sample_folder(run, "estimate", corner, sample), "post.log"), FIGURES)
        seeded = read_figures(os.path.join(sample_folder(run, DRAW_BENCH, corner, sample), "command.log"),
                              ("seed",) + FIGURES)
        if seeded["seed"] != sample:
            raise SpiceDataError(f"the seeded command's sample {sample} ran seed {seeded['seed']:g}")
        for name in FIGURES:
            print(f"seed {sample} {name}: estimate bench {own[name]:.6g}, seeded command {seeded[name]:.6g}")
            if own[name] != seeded[name]:
                differing.append((sample, name, own[name], seeded[name]))
    return differing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    record = commands.add_parser("source", help="record the commit and tree before the runs")
    record.add_argument("output")
    write = commands.add_parser("write", help="write the document from the corners' runs")
    write.add_argument("output")
    write.add_argument("runs", nargs="+", help="CORNER=FOLDER, the --out folder of that corner's signoff sim")
    write.add_argument("--source", required=True, help="the record written by the source action")
    write.add_argument("--command", default="make seeds")
    draw = commands.add_parser("draw", help="hold the seeded command against the estimate bench at seeds 1 and 2")
    draw.add_argument("run", help="the --out folder of a signoff sim of both benches at tt")
    options = parser.parse_args(argv)

    try:
        if options.action == "source":
            with open(options.output, "w") as handle:
                json.dump(source(), handle, indent=2)
            return 0
        if options.action == "draw":
            differing = compare_draw(options.run)
            for sample, name, own, seeded in differing:
                print(f"error: seed {sample} {name} differs: {own:.6g} against {seeded:.6g}", file=sys.stderr)
            return 1 if differing else 0

        runs = []
        for item in options.runs:
            corner, separator, folder = item.partition("=")
            if not separator or not corner or not folder:
                parser.error(f"expected CORNER=FOLDER, got {item!r}")
            runs.append((corner, folder))
        limit = row_limit()
        record = read_source(options.source)
        tables = {corner: corner_figures(folder, corner) for corner, folder in runs}
    except SpiceDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text, missed = render(tables, limit, options.command, record)
    with open(options.output, "w") as handle:
        handle.write(text)
    for corner, seed, error in missed:
        print(f"seeds {corner}: seed {seed} misses with {error_text(error)}" + ("" if error is None else " dB"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
