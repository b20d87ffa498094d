"""Types out pb_ctrl's gate netlist as SPICE, with the kit cells that it and its output buffers use."""

import argparse
import re
import sys
from pathlib import Path

from .reading import MeasureError

SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VIN", "VPB": "VIN"}
OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_2"
PORTS = ["CLK", "RSTN", "EN", "RANGE", "BIASOK", "CLKG", "ENG", "RSEL"]
OUTPUTS = ["CLKG", "ENG", "RSEL"]


def kit_subcircuits(text):
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        cells[match.group(1)] = (match.group(2).split(), match.group(0) + "\n")
    if not cells:
        raise MeasureError("the kit's cell netlist holds no subcircuit")
    return cells


def net(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name.strip().lstrip("\\"))
    return "net" + name if name.startswith("_") or name[:1].isdigit() else name


def read_gates(text):
    module = re.search(r"^\s*module\s+(\w+)\s*\(", text, re.M)
    if not module:
        raise MeasureError("the gate netlist has no module")
    instances = []
    for match in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text, re.S | re.M):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", match.group(3)))
        instances.append((match.group(1), "cell" + re.sub(r"\W", "", match.group(2)), {pin: net(value) for pin, value in pins.items()}))
    if not instances:
        raise MeasureError("the gate netlist instantiates no kit cell")
    aliases = {}
    for left, right in re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", text, re.M):
        aliases[net(left)] = net(right)
    leftover = [line for line in text.splitlines()
                if re.match(r"\s*assign\b", line) and not re.match(r"^\s*assign\s+\S+\s*=\s*\S+\s*;", line)]
    if leftover:
        raise MeasureError(f"the gate netlist has an expression: {leftover[0].strip()}")
    return module.group(1), instances, aliases


def subcircuit(gates_text, cells):
    module, instances, aliases = read_gates(gates_text)
    if module != "pb_ctrl":
        raise MeasureError(f"the gate netlist's module is {module}, not pb_ctrl")

    # an assign joins two names of one net: keep the port's name
    join = {}
    for left, right in aliases.items():
        keep, drop = (left, right) if left in PORTS else (right, left)
        join[drop] = keep

    def resolve(name):
        while name in join:
            name = join[name]
        return name

    lines = [".subckt pb_ctrl " + " ".join(PORTS) + " VIN VSS"]
    for cell, name, pins in instances:
        if cell not in cells:
            raise MeasureError(f"kit cell {cell} of instance {name} is not in the kit's cell netlist")
        nodes = []
        for port in cells[cell][0]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in pins and pins[port]:
                node = resolve(pins[port])
                nodes.append(node + "_logic" if node in OUTPUTS else node)
            else:
                nodes.append(f"{name}_{port}_open")
        lines.append(f"x{name} " + " ".join(nodes) + f" {cell}")

    # output buffers as in the co-simulated form
    for output in OUTPUTS:
        lines.append(f"x{output.lower()} {output}_logic VSS VSS VIN VIN {output} {OUTPUT_BUFFER}")
    lines.append(".ends pb_ctrl")
    used = sorted({cell for cell, _, _ in instances} | {OUTPUT_BUFFER})
    return "\n".join(lines) + "\n", used


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pixelboost.gates",
                                     description="Write pb_ctrl's gate netlist as SPICE and the kit cells it uses.")
    parser.add_argument("gates", help="Yosys netlist of pb_ctrl (write_verilog -noattr -noexpr)")
    parser.add_argument("kit", help="the kit's SPICE netlist of sky130_fd_sc_hd")
    parser.add_argument("netlist", help="SPICE file to write with the subcircuit pb_ctrl")
    parser.add_argument("cells", help="SPICE file to write with the kit cells used")
    options = parser.parse_args(arguments)
    try:
        cells = kit_subcircuits(Path(options.kit).read_text())
        text, used = subcircuit(Path(options.gates).read_text(), cells)
    except (MeasureError, OSError) as error:
        print(f"pixelboost.gates: {error}", file=sys.stderr)
        return 1
    Path(options.netlist).write_text("* written by python3 -m pixelboost.gates from the Yosys netlist of pb_ctrl\n" + text)
    Path(options.cells).write_text("* kit cells used by pb_ctrl, copied at build time by python3 -m pixelboost.gates\n"
                                   + "".join(cells[cell][1] for cell in used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
