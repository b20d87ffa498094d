from collections import Counter

from .reading import MeasureError, logical_lines, tokens

FLYING_PLATES = ("CA1", "CB1", "CA2", "CB2")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def subcircuit_lines(path, cell):
    inside = False
    lines = []
    for line in logical_lines(path, title=False):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside or lines:
                raise MeasureError(f"{path} defines {cell} twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
            lines.append(None)
        elif inside:
            lines.append(line)
    if not lines or lines[-1] is not None:
        raise MeasureError(f"{path} holds no complete subcircuit {cell}")
    return lines[:-1]


def number(text):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"cannot read '{text}' as a plain number") from None


def flying_units(path, cell="pb_pump_core", plates=FLYING_PLATES):
    # unit MIM capacitors of each flying capacitor, keyed by its bottom plate, as (w, l) with their count
    units = {plate: Counter() for plate in plates}
    by_name = {plate.lower(): plate for plate in plates}
    for line in subcircuit_lines(path, cell):
        words = tokens(line)
        if not words[0].lower().startswith("x") or MIM_MODEL not in (word.lower() for word in words):
            continue
        model_at = [word.lower() for word in words].index(MIM_MODEL)
        if model_at != 3:
            raise MeasureError(f"{path}: a MIM capacitor with other than two nodes: {line}")
        plate = by_name.get(words[2].lower())
        if plate is None:
            continue
        settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        for key in ("w", "l"):
            if key not in settings:
                raise MeasureError(f"{path}: a MIM capacitor without {key}: {line}")
        count = number(settings.get("m", "1"))
        if count != int(count) or count < 1:
            raise MeasureError(f"{path}: a MIM capacitor with m={settings['m']}: {line}")
        units[plate][(number(settings["w"]), number(settings["l"]))] += int(count)
    empty = [plate for plate in plates if not units[plate]]
    if empty:
        raise MeasureError(f"{path}: {cell} has no MIM capacitor on {', '.join(empty)}")
    return units
