"""Tells a signoff sim run in which every row got its figures from one in which a simulation or a figure failed."""

import argparse
import csv
import sys
from pathlib import Path

from .reading import MeasureError, finite_number

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured"
# signoff sim exits 1 for a missed row as for a missing figure, and 2 or more when it could not run
JUDGED = ("met", "missed")
RAN = (0, 1)


def cells(line):
    line = line.strip()
    if len(line) < 2 or not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_statuses(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise MeasureError(f"{path} does not start with signoff's table header")
    statuses = []
    for number, line in enumerate(lines[2:], 3):
        row = cells(line)
        if row is None or len(row) != len(HEADER) or not row[0] or not row[-1]:
            raise MeasureError(f"{path}:{number}: cannot read '{line}'")
        statuses.append((row[0], row[-1]))
    if not statuses:
        raise MeasureError(f"{path} lists no row")
    return statuses


def read_values(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise MeasureError(f"{path} does not start with {','.join(VALUES_HEADER)}")
        for number, line in enumerate(reader, 2):
            if len(line) != len(VALUES_HEADER) or not line[0]:
                raise MeasureError(f"{path}:{number}: cannot read '{','.join(line)}'")
            value = finite_number(line[2], f"{path}:{number}: {line[0]}")
            values.setdefault(line[0], []).append(value)
    return values


def check(folder, status):
    if status not in RAN:
        raise MeasureError(f"signoff sim exited with {status}, so it did not finish its runs")
    spec = Path(folder) / "spec"
    statuses = read_statuses(spec / "table.md")
    values = read_values(spec / "values.csv")
    missing = [row for row, state in statuses if state.startswith(NOT_MEASURED)]
    if missing:
        raise MeasureError(f"no figure for {'; '.join(missing)}: a simulation or its measurement failed, "
                           f"see signoff sim's lines above and the runs in {spec}")
    unknown = [f"{row} ({state})" for row, state in statuses if state.split()[0] not in JUDGED]
    if unknown:
        raise MeasureError(f"a status that this check does not know: {'; '.join(unknown)}")
    if len(values) != len(statuses):
        raise MeasureError(f"{spec / 'table.md'} lists {len(statuses)} rows but {spec / 'values.csv'} "
                           f"holds figures of {len(values)}")
    return len(statuses), sum(len(figures) for figures in values.values())


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pixelboost.measured",
        description="Exit 0 when every row of a signoff sim run has its figures, whether met or missed.")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--status", type=int, required=True, help="the exit status of signoff sim")
    options = parser.parse_args(arguments)
    try:
        rows, figures = check(options.folder, options.status)
    except MeasureError as error:
        print(f"pixelboost.measured: {error}", file=sys.stderr)
        return 1
    print(f"pixelboost.measured: {figures} figures of {rows} rows in {options.folder}; "
          "the rows are judged by signoff run, not here")
    return 0


if __name__ == "__main__":
    sys.exit(main())
