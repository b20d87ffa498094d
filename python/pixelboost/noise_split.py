"""Splits the integrated output noise of bench noise by device group, from ngspice's per-device noise totals."""

import argparse
import csv
import math
import os
import sys
from fnmatch import fnmatchcase
from pathlib import Path

from .reading import MeasureError, finite_number

DUMP = "noise_split.txt"
TABLE = "noise_split.csv"
TOTAL = "onoise_total"
# the devices' powers must add up to the total, or a name was read wrongly
CLOSURE = 1e-3
LARGEST = 5

# first match wins; instance paths as in the noise bench, lower case
GROUPS = (
    ("input pair", ("xota.xm5", "xota.xm6")),
    ("first-stage mirror", ("xota.xm7", "xota.xm8")),
    ("tail", ("xota.xm2",)),
    ("damping resistor", ("xota.xr1",)),
    ("second stage", ("xota.xm9", "xota.xm10", "xota.xm27", "xota.xr2")),
    ("PG diode and pass device", ("xota.xm11", "xpass.*")),
    ("bleeder", ("xota.xm12", "xota.xm13", "xota.xm14", "xota.xm15", "xota.xm16", "xota.xm17",
                 "xota.xm55", "xota.xm56", "xota.xm57", "xota.xm58")),
    ("comparators", tuple(f"xota.xm{number}" for number in (*range(18, 27), *range(28, 45)))),
    ("hold switches", tuple(f"xota.xm{number}" for number in range(45, 55))),
    ("divider resistors", ("xdivider.xr*",)),
    ("range switch", ("xdivider.xm1",)),
    ("bias", ("xbias.*", "xota.xm1", "xota.xm3", "xota.xm4")),
    ("filter resistor", ("xpump.xfilter.xr1",)),
    ("pump", ("xpump.*",)),
)
REST = "rest"
NAMES = [name for name, _ in GROUPS] + [REST]


def variant(deck):
    # the deck's circuit and its control lines up to the noise analysis, which then also sums each device
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise MeasureError(f"the deck has {len(starts)} .control lines, not one")
    start = starts[0]
    analyses = [index for index in range(start, len(lines)) if lines[index].split()[:1] == ["noise"]]
    if len(analyses) != 1:
        raise MeasureError(f"the deck's control section has {len(analyses)} noise analyses, not one")
    analysis = analyses[0]
    words = lines[analysis].split()
    if len(words) != 7:
        raise MeasureError(f"cannot add a summary to '{lines[analysis]}'")
    return "\n".join(lines[:1] + ["* written by python3 -m pixelboost.noise_split from the noise bench"] + lines[1:analysis] + [
        "* noise in V^2, so that a negative contribution keeps its sign",
        "set sqrnoise",
        f"{lines[analysis]} 1",
        "setplot noise2",
        f"print all > {DUMP}",
        ".endc",
        ".end",
    ]) + "\n"


def read_dump(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, text = line.partition(" = ")
        if not separator:
            raise MeasureError(f"{path}:{number}: cannot read '{line}'")
        name = name.strip()
        if not name.startswith(TOTAL):
            continue
        value = finite_number(text, f"{path}:{number}: {name}")
        if name in values:
            raise MeasureError(f"{path}: {name} appears twice")
        values[name] = value
    if TOTAL not in values:
        raise MeasureError(f"{path} holds no {TOTAL}")
    return values


def devices(values):
    # a device's total is the name that its generators (.id, _thermal and so on) extend
    extended = set()
    for name in values:
        for position in range(len(TOTAL) + 1, len(name)):
            if name[position] in "._":
                extended.add(name[:position])
    found = {name[len(TOTAL) + 1:]: value for name, value in values.items() if name != TOTAL and name in extended}
    if not found:
        raise MeasureError("no device's noise found; was the analysis run with a summary?")
    total = values[TOTAL]
    added = sum(found.values())
    if abs(added - total) > CLOSURE * abs(total):
        raise MeasureError(f"the devices add up to {added:.6g} V^2, not the total {total:.6g} V^2")
    return found


def instance(element):
    # m.xota.xm5.msky130_fd_pr__pfet_g5v0d10v5 is xota.xm5; a bench element such as rsupply is itself
    parts = element.lower().split(".")
    if len(parts) == 1:
        return parts[0]
    return ".".join(parts[1:-1] or parts[1:])


def group_of(path):
    for name, patterns in GROUPS:
        if any(fnmatchcase(path, pattern) for pattern in patterns):
            return name
    return REST


def split(values):
    powers = dict.fromkeys(NAMES, 0.0)
    members = dict.fromkeys(NAMES, 0)
    for element, power in devices(values).items():
        name = group_of(instance(element))
        powers[name] += power
        members[name] += 1
    empty = [name for name, _ in GROUPS if not members[name]]
    if empty:
        raise MeasureError(f"no device found for {', '.join(empty)}")
    return powers


def negative(values):
    return sorted((instance(element), power) for element, power in devices(values).items() if power < 0)


def silent_resistors(values):
    return sorted(instance(element) for element, power in devices(values).items()
                  if element.lower().startswith("r") and power <= 0)


def signed_uv(power):
    return math.copysign(math.sqrt(abs(power)) * 1e6, power)


def key(name):
    return name.lower().replace("-", "_").replace(" ", "_")


def figure_lines(values):
    total = values[TOTAL]
    if total <= 0:
        raise MeasureError(f"the total output noise is {total:.6g} V^2")
    lines = [f"vn_uv = {signed_uv(total):.6g}"]
    for name, power in split(values).items():
        lines += [f"{key(name)}_uv = {signed_uv(power):.6g}", f"{key(name)}_pct = {100 * power / total:.6g}"]
    found = devices(values)
    for element in sorted(found, key=lambda element: -found[element])[:LARGEST]:
        power = found[element]
        lines.append(f"largest: {instance(element)} {signed_uv(power):.4g} uV, {100 * power / total:.3g}%")
    below = negative(values)
    silent = silent_resistors(values)
    lines.append(f"negative_devices = {len(below)}")
    lines += [f"negative: {path} {power:.3g} V^2" for path, power in below]
    lines.append(f"silent_resistors = {len(silent)}")
    lines += [f"silent: {path}" for path in silent]
    return lines


def condition():
    words = {}
    for name in ("corner", "vsel", "iload"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
        words[name] = value
    return words


def write_table(folder, values, where):
    total = values[TOTAL]
    with open(folder / TABLE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vsel", "iload", "group", "power_v2"])
        for name, power in split(values).items():
            writer.writerow([where["corner"], where["vsel"], where["iload"], name, f"{power:.6e}"])
        writer.writerow([where["corner"], where["vsel"], where["iload"], "total", f"{total:.6e}"])


def post(folder):
    values = read_dump(folder / DUMP)
    lines = figure_lines(values)
    write_table(folder, values, condition())
    return lines


def read_tables(folders):
    runs = {}
    for folder in folders:
        paths = sorted(Path(folder).rglob(TABLE))
        if not paths:
            raise MeasureError(f"no {TABLE} under {folder}")
        for path in paths:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
            if not rows:
                raise MeasureError(f"{path} is empty")
            try:
                where = (rows[0]["corner"], float(rows[0]["vsel"]), float(rows[0]["iload"]))
                powers = {row["group"]: float(row["power_v2"]) for row in rows}
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: cannot read its rows") from None
            missing = [name for name in [*NAMES, "total"] if name not in powers]
            if missing:
                raise MeasureError(f"{path} lacks {', '.join(missing)}")
            if where in runs:
                raise MeasureError(f"{path} repeats {where}")
            runs[where] = powers
    return runs


def heading(where):
    corner, selection, load = where
    return f"{corner}, {'3.8' if selection else '3.3'} V, {load * 1e6:g} uA"


def cell(power, total):
    return f"{signed_uv(power):.1f} ({100 * power / total:.1f}%)"


def table(runs):
    # worst condition first
    order = sorted(runs, key=lambda where: -runs[where]["total"])
    lines = ["| Source | " + " | ".join(heading(where) for where in order) + " |",
             "|---|" + "---|" * len(order)]
    for name in NAMES:
        lines.append(f"| {name} | " + " | ".join(cell(runs[where][name], runs[where]["total"]) for where in order) + " |")
    lines.append("| total | " + " | ".join(f"{signed_uv(runs[where]['total']):.1f}" for where in order) + " |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pixelboost.noise_split",
                                     description="Split the integrated output noise of bench noise by device group.")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="print the noise bench with per-device noise written to a file")
    deck.add_argument("bench", type=Path)
    run = commands.add_parser("post", help="print one run's split as figures, and write it beside the run")
    run.add_argument("--dir", help="run folder, by default $SIGNOFF_DIR")
    tables = commands.add_parser("table", help="print the splits found under folders as a markdown table")
    tables.add_argument("folders", nargs="+")
    options = parser.parse_args(arguments)
    try:
        if options.command == "deck":
            sys.stdout.write(variant(options.bench.read_text()))
        elif options.command == "post":
            folder = options.dir or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
            print("\n".join(post(Path(folder))))
        else:
            sys.stdout.write(table(read_tables(options.folders)))
    except (MeasureError, OSError) as error:
        print(f"pixelboost.noise_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
