import math
from pathlib import Path

from .reading import MeasureError, finite_number


def write(path, first_line, entries):
    lines = [f"# {first_line}"]
    for name, value, note in entries:
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} came out as {value}")
        lines.append(f"# {note}")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"parameter file {path} is missing")
    values = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got '{text}'")
        values[words[0]] = finite_number(words[1], f"{path}:{number}: {words[0]}")
    return values
