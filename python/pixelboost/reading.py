import math
import re
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

GROUND = ("0", "gnd")
MOS_PREFIXES = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
KIT_PREFIX = "sky130_fd_pr__"
CELL_PREFIX = "sky130_fd_sc_hd__"
# the kit's model files are never read, its subcircuits count as devices
KIT_FOLDERS = ("libs.tech", "libs.ref")


class MeasureError(Exception):
    pass


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where} is {value}")
    return value


@dataclass
class Element:
    name: str
    nodes: list
    model: str | None
    origin: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    nodes: tuple


@dataclass
class Netlist:
    elements: list
    subcircuits: dict
    globals: set
    notes: list


@dataclass
class Flat:
    mos: list
    mim: list
    notes: list


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    words = []
    word = ""
    depth = 0
    quote = ""
    for char in line:
        if quote:
            word += char
            if char == quote:
                quote = ""
        elif char in "'\"":
            word += char
            quote = char
        elif char in "{(":
            word += char
            depth += 1
        elif char in "})":
            word += char
            depth -= 1
        elif char.isspace() and depth <= 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if quote or depth > 0:
        raise MeasureError(f"unbalanced quote or bracket in: {line}")
    if word:
        words.append(word)
    return words


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"[ \t]\$", line, maxsplit=1)[0].rstrip()


def logical_lines(path, title):
    try:
        raw = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if title:
        raw = raw[1:]
    lines = []
    for text in raw:
        text = strip_comment(text)
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def is_kit_file(path):
    return any(part in KIT_FOLDERS for part in Path(path).parts)


def include_path(line, folder):
    parts = line.split(None, 1)
    if len(parts) < 2:
        raise MeasureError(f"include without a file: {line}")
    name = parts[1].strip().strip("'\"")
    path = Path(name)
    return path if path.is_absolute() else folder / path


def parse_element(line, origin):
    first = line.split(None, 1)[0].lower()
    if not first.startswith(("x", "m")):
        return None
    words = tokens(line)
    if first.startswith("x"):
        end = len(words)
        for index, word in enumerate(words):
            if "=" in word or word.lower() == "params:":
                end = index
                break
        if end < 2:
            raise MeasureError(f"{origin}: instance without a subcircuit: {line}")
        nodes = [word.lower() for word in words[1:end - 1]]
        return Element(first, nodes, words[end - 1].lower(), origin)
    if len(words) < 6:
        raise MeasureError(f"{origin}: MOS line with fewer than four nodes and a model: {line}")
    return Element(first, [word.lower() for word in words[1:5]], None, origin)


def parse_subcircuit_card(line, origin):
    words = tokens(line)
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    if len(words) < 2:
        raise MeasureError(f"{origin}: .subckt without a name")
    return Subcircuit(words[1].lower(), ports)


def read_netlist(path):
    netlist = Netlist([], {}, set(), [])
    read_file(Path(path), netlist, title=True, open_files=[])
    return netlist


def read_file(path, netlist, title, open_files):
    resolved = path.resolve()
    if resolved in open_files:
        raise MeasureError(f"{path} includes itself")
    open_files.append(resolved)
    stack = []
    in_control = False
    for line in logical_lines(path, title):
        origin = path.name
        card = line.split(None, 1)[0].lower()
        if in_control:
            in_control = card != ".endc"
            continue
        if card == ".control":
            in_control = True
        elif card == ".end":
            break
        elif card in (".include", ".inc"):
            included = include_path(line, path.parent)
            if is_kit_file(included):
                continue
            if not included.is_file():
                raise MeasureError(f"{path}: included file {included} is missing")
            read_file(included, netlist, title=False, open_files=open_files)
        elif card == ".global":
            netlist.globals.update(word.lower() for word in line.split()[1:])
        elif card == ".subckt":
            stack.append(parse_subcircuit_card(line, origin))
        elif card == ".ends":
            if not stack:
                raise MeasureError(f"{path}: .ends without .subckt")
            finished = stack.pop()
            if finished.name in netlist.subcircuits:
                netlist.notes.append(
                    f"note: subcircuit {finished.name} is defined twice, "
                    "the first definition is used as ngspice does")
            else:
                netlist.subcircuits[finished.name] = finished
        elif not card.startswith("."):
            element = parse_element(line, origin)
            if element is not None:
                (stack[-1].elements if stack else netlist.elements).append(element)
    if stack:
        raise MeasureError(f"{path}: subcircuit {stack[-1].name} has no .ends")
    if in_control:
        raise MeasureError(f"{path}: .control has no .endc")
    open_files.pop()


def flatten(netlist):
    flat = Flat([], [], list(netlist.notes))
    cells = []
    walk(netlist, netlist.elements, "", {}, flat, cells, [])
    if cells:
        flat.notes.append(
            f"note: {len(cells)} standard cell instances ({CELL_PREFIX}*) are left out "
            "of gate stress, their gates see at most VIN")
    return flat


def walk(netlist, elements, prefix, ports, flat, cells, parents):
    def node(net):
        if net in GROUND:
            return "0"
        if net in netlist.globals:
            return net
        return ports.get(net, prefix + net)

    for element in elements:
        name = prefix + element.name
        nodes = tuple(node(net) for net in element.nodes)
        model = element.model
        if model is None:
            flat.mos.append(Device(name, nodes))
        elif model.startswith(MOS_PREFIXES):
            if len(nodes) != 4:
                raise MeasureError(f"MOS {name} ({model}) has {len(nodes)} nodes, not d g s b")
            flat.mos.append(Device(name, nodes))
        elif model in MIM_MODELS:
            if len(nodes) != 2:
                raise MeasureError(f"MIM capacitor {name} has {len(nodes)} nodes, not c0 c1")
            flat.mim.append(Device(name, nodes))
        elif model.startswith(KIT_PREFIX):
            continue
        elif model.startswith(CELL_PREFIX):
            cells.append(name)
        elif model in netlist.subcircuits:
            if model in parents:
                raise MeasureError(f"subcircuit {model} instantiates itself at {name}")
            subcircuit = netlist.subcircuits[model]
            if len(nodes) != len(subcircuit.ports):
                raise MeasureError(
                    f"instance {name} has {len(nodes)} nodes but {model} "
                    f"has {len(subcircuit.ports)} ports")
            walk(netlist, subcircuit.elements, name + ".",
                 dict(zip(subcircuit.ports, nodes)), flat, cells, parents + [model])
        else:
            raise MeasureError(f"instance {name} ({element.origin}) uses subcircuit {model}, "
                               "which is defined nowhere and is not a kit device")


@dataclass
class Waves:
    names: list
    data: np.ndarray
    source: str

    def __post_init__(self):
        self.index = {}
        for column, name in enumerate(self.names):
            self.index.setdefault(name, column)

    @property
    def time(self):
        return self.column("time")

    def column(self, name):
        name = name.lower()
        if name in GROUND:
            return np.zeros(len(self.data))
        if name not in self.index:
            raise MeasureError(f"{self.source} has no column {name}")
        return self.data[:, self.index[name]]

    def require(self, names):
        missing = sorted({name for name in names if name not in GROUND and name not in self.index})
        if missing:
            raise MeasureError(f"{self.source} has no column {', '.join(missing)}")

    def require_devices(self, devices):
        missing = [f"{node} (of {device.name})" for device in devices for node in device.nodes
                   if node not in GROUND and node not in self.index]
        if missing:
            shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
            raise MeasureError(f"{self.source} has no column for device node {shown}")


def read_wrdata(path, scale="time", columns=None):
    path = Path(path)
    try:
        with open(path) as handle:
            # header
            names = handle.readline().lower().split()
            if not names:
                raise MeasureError(f"{path} is empty")
            if names[0] != scale:
                raise MeasureError(f"{path} does not start with a header naming {scale} "
                                   "(the deck needs set wr_vecnames and set wr_singlescale)")
            # numbers
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore")
                    data = np.loadtxt(handle, ndmin=2)
            except ValueError as error:
                raise MeasureError(f"{path} has garbled data: {error}") from None
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    # checks
    if data.shape[0] < 2:
        raise MeasureError(f"{path} has fewer than two rows of data")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns of data "
                           f"but {len(names)} names in its header")
    if columns is not None:
        kept = Waves(names, data, str(path))
        kept.require([scale, *columns])
        chosen = [kept.index[name.lower()] for name in (scale, *columns)]
        names, data = [names[index] for index in chosen], data[:, chosen]
    broken = ~np.isfinite(data).all(axis=0)
    if broken.any():
        raise MeasureError(f"{path} has values that are not finite in column "
                           f"{names[int(np.argmax(broken))]}")
    waves = Waves(names, data, str(path))
    if np.any(np.diff(waves.column(scale)) < 0):
        raise MeasureError(f"{path} has {scale} running backwards")
    return waves
