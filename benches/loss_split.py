import re
from pathlib import Path

# sections of pb_clkgen by device, each fed from its own supply in benches/loss.sp
CLKGEN_SECTIONS = {
    "GATE": "M1 M2 M3 M4 M5 M6 M7N M7P",
    "NOR1": "M8 M9 M10 M11",
    "DELAY1": "M12N M12P M13N M13P M14N M14P",
    "OUT1": "M15N M15P",
    "NOR2": "M16 M17 M18 M19",
    "DELAY2": "M20N M20P M21N M21P M22N M22P",
    "OUT2": "M23N M23P",
}
CHAINS = {"0": "A1", "1": "B1", "2": "A2", "3": "B2"}


def split_clkgen(netlist):
    section = {device: name for name, devices in CLKGEN_SECTIONS.items() for device in devices.split()}
    supplies = " ".join(f"V{name}" for name in CLKGEN_SECTIONS)
    lines = []
    for line in netlist.splitlines():
        if line.startswith(".subckt pb_clkgen "):
            line = f".subckt pb_clkgen_split CLKG ENG PH1 PH2 VSS {supplies}"
        elif line.startswith(".ends"):
            line = ".ends pb_clkgen_split"
        elif match := re.match(r"X(M\w+) ", line):
            words = line.split(" ")
            words[1:5] = ["V" + section[match.group(1)] if word == "VIN" else word for word in words[1:5]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# each chain gets a predriver supply, an output PMOS supply and a return for its output NMOS
def split_drivers(netlist):
    supplies = " ".join(f"VPRE_{chain} VOUT_{chain} VRET_{chain}" for chain in CHAINS.values())
    lines = []
    for line in netlist.splitlines():
        if line.startswith(".subckt pb_drivers "):
            line = f".subckt pb_drivers_split PH1 PH2 CA1 CB1 CA2 CB2 VSS {supplies}"
        elif line.startswith(".ends"):
            line = ".ends pb_drivers_split"
        elif match := re.match(r"XM(\d)(\d)", line):
            chain = CHAINS[match.group(1)]
            words = line.split(" ")
            if match.group(2) == "6":
                words[3:5] = [f"VOUT_{chain}", f"VOUT_{chain}"]
            elif match.group(2) == "7":
                words[3] = f"VRET_{chain}"
            else:
                words[3:5] = [f"VPRE_{chain}" if word == "VIN" else word for word in words[3:5]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    folder = Path("build/loss")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pb_clkgen_split.spice").write_text(split_clkgen(Path("build/pb_clkgen.spice").read_text()))
    (folder / "pb_drivers_split.spice").write_text(split_drivers(Path("build/pb_drivers.spice").read_text()))
    config = Path("signoff/pixelboost.toml").read_text()
    (folder / "loss.toml").write_text(config + '\n[[bench]]\nname = "loss"\ndeck = "benches/loss.sp"\n')


if __name__ == "__main__":
    main()
