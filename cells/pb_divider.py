"""Types out pb_divider.sch: 143 equal res_high_po units, the range switch and the feed-forward capacitor."""

import sys
from pathlib import Path

TOP, BOTTOM, SHUNTED = 91, 42, 10
UNIT = "W=1.41 L=38.5"
COLUMNS, PITCH = 6, 300
AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
         "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
         "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def string_nodes():
    # nodes from VOUT down to VSS, with FB after the top units and the tap above the shunted ones
    nodes = ["VOUT"] + [f"top{index}" for index in range(1, TOP)] + ["FB"]
    nodes += [f"bottom{index}" for index in range(1, BOTTOM)] + ["tap"]
    nodes += [f"shunt{index}" for index in range(1, SHUNTED)] + ["VSS"]
    return nodes


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2", "* written by cells/pb_divider.py", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (kind, port) in enumerate((("iopin", "VOUT"), ("opin", "FB"), ("ipin", "RSEL"), ("iopin", "VSS"))):
        lines.append(f"C {{{kind}.sym}} -400 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    labels = iter(range(1, 10000))

    def place(symbol, x, y, attributes, pins, note=None):
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for (dx, dy), net in pins:
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{next(labels)} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")

    nodes = string_nodes()
    for index, (upper, lower) in enumerate(zip(nodes, nodes[1:])):
        x, y = PITCH * (index % COLUMNS), PITCH * (index // COLUMNS)
        place("sky130_fd_pr/res_high_po.sym", x, y, f"name=R{index + 1} {UNIT} model=res_high_po spiceprefix=X mult=1",
              (((0, -30), upper), ((0, 30), lower), ((-20, 0), "VSS")), "unit of 9.2 kohm" if index == 0 else None)
    row = (len(nodes) - 2) // COLUMNS + 1
    place("sky130_fd_pr/nfet_g5v0d10v5.sym", 1500, PITCH * row,
          f"name=M1 L=0.5 W=20 nf=2 mult=1 {AREAS} model=nfet_g5v0d10v5 spiceprefix=X",
          (((20, -30), "tap"), ((20, 30), "VSS"), ((-20, 0), "RSEL"), ((20, 0), "VSS")),
          "shunts the lowest 10 units for 3.8 V; source at VSS so that its gate drive is the full VIN")
    place("sky130_fd_pr/cap_mim_m3_1.sym", 0, PITCH * (row + 1), "name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X",
          (((0, -30), "VOUT"), ((0, 30), "FB")),
          "feed-forward 0.8 pF, zero near 240 kHz; a larger one spreads the crossover with the resistor corner")
    place("capa.sym", 300, PITCH * (row + 1), "name=cw_fb value=10f",
          (((0, -30), "FB"), ((0, 30), "VSS")), "route of FB to the OTA")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".sch")).write_text(schematic())
