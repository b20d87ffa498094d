"""Types out the .save cards of a deck: every node of a MOS or MIM capacitor under its instances."""

import argparse
import sys
import tempfile
from pathlib import Path

from .reading import GROUND, MeasureError, flatten, read_netlist

PER_LINE = 8


def device_nodes(instance, files):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.sp"
        deck.write_text("\n".join(["saved nodes", *(f'.include "{Path(file).resolve()}"' for file in files), instance, ".end", ""]))
        flat = flatten(read_netlist(deck))
    nodes = {node for device in flat.mos + flat.mim for node in device.nodes}
    return sorted(nodes - set(GROUND))


def cards(nodes):
    lines = [f"* written by python3 -m pixelboost.saves, {len(nodes)} nodes"]
    for first in range(0, len(nodes), PER_LINE):
        words = " ".join(f"v({node})" for node in nodes[first:first + PER_LINE])
        lines.append((".save " if first == 0 else "+ ") + words)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pixelboost.saves",
                                     description="Print .save cards for every MOS and MIM node under an instance.")
    parser.add_argument("instance", help="the deck's instance line, such as 'xtop vin 0 vout pb_top'")
    parser.add_argument("files", nargs="+", help="netlists that define the subcircuits")
    options = parser.parse_args(arguments)
    try:
        nodes = device_nodes(options.instance, options.files)
    except MeasureError as error:
        print(f"pixelboost.saves: {error}", file=sys.stderr)
        return 1
    if not nodes:
        print("pixelboost.saves: no MOS or MIM node found", file=sys.stderr)
        return 1
    sys.stdout.write(cards(nodes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
