"""Types out a box symbol for each leaf schematic, with its pins in the schematic's port order."""

import re
import sys
from pathlib import Path

PIN = re.compile(r"^C \{(ipin|opin|iopin)\.sym\} .*\blab=(\S+?)\}?$", re.M)
DIRECTION = {"ipin": "in", "opin": "out", "iopin": "inout"}


def ports(schematic):
    return [(name, DIRECTION[kind]) for kind, name in PIN.findall(schematic.read_text())]


def symbol(name, pins):
    left = [pin for pin in pins if pin[1] == "in"]
    right = [pin for pin in pins if pin[1] != "in"]
    rows = max(len(left), len(right), 1)
    height = 20 * rows + 20
    lines = [
        f"v {{xschem version=3.4.5 file_version=1.2\n* written by cells/symbols.py from {name}.sch\n}}",
        "G {}",
        f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
        "V {}",
        "S {}",
        "E {}",
        f"B 4 -80 -20 80 {height - 20} {{}}",
        f"T {{@symname}} -75 {height - 15} 0 0 0.25 0.25 {{}}",
        "T {@name} -75 -40 0 0 0.25 0.25 {}",
    ]
    # xschem takes the subcircuit's port order from the pin boxes, so they keep the schematic's order
    for pin, direction in pins:
        side = -1 if direction == "in" else 1
        group = left if side < 0 else right
        y = 20 * group.index((pin, direction))
        x = 100 * side
        lines.append(f"L 4 {80 * side} {y} {x} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
        anchor = 0 if side < 0 else 1
        lines.append(f"T {{{pin}}} {75 * side} {y - 5} 0 {anchor} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(paths):
    for path in map(Path, paths):
        pins = ports(path)
        if not pins:
            sys.exit(f"{path}: no ipin, opin or iopin found")
        target = path.with_suffix(".sym")
        target.write_text(symbol(path.stem, pins))


if __name__ == "__main__":
    main(sys.argv[1:])
