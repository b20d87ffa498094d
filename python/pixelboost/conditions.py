"""Turns the make variables RANGE and ILOAD into the bench parameters vsel and iload."""

import re
import sys

RANGES = {"3v3": 0, "3v8": 1}
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}
MAXIMUM_LOAD = 50e-6


class BadCondition(ValueError):
    pass


def selection(word):
    if word not in RANGES:
        raise BadCondition(f"RANGE must be one of {', '.join(RANGES)}, not {word!r}")
    return RANGES[word]


def load(word):
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)(?:e(-?\d+))?([mun]?)[aA]?", word.strip())
    if not match:
        raise BadCondition(f"ILOAD must be a current such as 50u or 2.5e-5, not {word!r}")
    value = float(match[1]) * 10 ** int(match[2] or 0) * SUFFIXES[match[3]]
    if value > MAXIMUM_LOAD * (1 + 1e-9):
        raise BadCondition(f"ILOAD {word} is above the specified 50 uA")
    return value


def main(argv):
    try:
        words = dict(argument.split("=", 1) for argument in argv)
        parts = []
        if "RANGE" in words:
            parts.append(f"vsel={selection(words['RANGE'])}")
        if "ILOAD" in words:
            parts.append(f"iload={load(words['ILOAD']):.6g}")
    except (BadCondition, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(" ".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
