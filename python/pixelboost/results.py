import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .reading import MeasureError, finite_number

MERGED_LISTS = ("corner", "bench", "spec", "cell", "fault", "goal")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
# relative agreement between a row's worst in values.csv and its figure in report.json, both printed to six digits
SAME_RUN = 1e-5


@dataclass
class Limit:
    minimum: float | None
    maximum: float | None

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins) if margins else 0.0

    def text(self):
        if self.minimum is not None and self.maximum is not None:
            if math.isclose(-self.minimum, self.maximum):
                return f"within ±{number(self.maximum)}"
            return f"{number(self.minimum)} to {number(self.maximum)}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}"
        if self.maximum is not None:
            return f"at most {number(self.maximum)}"
        return "none"


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str
    order: int


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    limit: Limit
    stretch: bool
    status: str
    pending: str
    worst: Value | None
    context: str


def number(value, digits=4):
    if value == 0:
        return "0"
    if 10 ** digits <= abs(value) < 1e7:
        return f"{value:.0f}"
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is not valid TOML: {error}") from None


def read_config(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.parent.parent
    config = read_toml(path)
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_config(root / include, root)
        for key in MERGED_LISTS:
            config[key] = included.get(key, []) + config.get(key, [])
        for key, value in included.items():
            if key not in MERGED_LISTS:
                if isinstance(value, dict):
                    config[key] = {**value, **config.get(key, {})}
                else:
                    config.setdefault(key, value)
    config.setdefault("name", path.stem)
    return config


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not valid JSON: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise MeasureError(f"{path} has no {key}")
    if "spec" not in report["checks"]:
        raise MeasureError(f"{path} has no spec check")
    return report


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(VALUE_COLUMNS) <= set(reader.fieldnames):
                raise MeasureError(f"{path} does not have the columns {', '.join(VALUE_COLUMNS)}")
            values = {}
            for order, line in enumerate(reader):
                if None in line.values() or None in line:
                    raise MeasureError(f"{path} line {order + 2} has the wrong number of fields")
                value = finite_number(line["value"], f"{path} line {order + 2} value")
                values.setdefault(line["row"], []).append(
                    Value(line["where"], value, line["unit"], line["netlist"], order))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return values


def read_table(folder):
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise MeasureError(f"{path} does not start with the header of the sign-off table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    for column in ("Where", "Status"):
        if column not in header:
            raise MeasureError(f"{path} has no {column} column")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasureError(f"{path} has a line with {len(cells)} cells, not {len(header)}: {line}")
        row = cells[0]
        if row in table:
            raise MeasureError(f"{path} holds the row {row!r} twice, so its status is ambiguous")
        table[row] = dict(zip(header, cells))
    return table


def verdict_word(status):
    # the sign-off table says 'met on the schematic' for every row of kind models, drawn cells extracted or not
    word = re.sub(r" on the \w+", "", status)
    return word.replace(" (stretch)", "")


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    pending = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise MeasureError(f"{path}: the row {line.strip()!r} gives no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def worst(values, limit, reported=None):
    if not values:
        return None
    # a row with no bound has no worst value, so it shows the value that the sign-off reports
    if limit.minimum is None and limit.maximum is None and reported is not None:
        same = [value for value in values if math.isclose(value.value, reported, rel_tol=SAME_RUN, abs_tol=1e-12)]
        return min(same, key=lambda value: value.order) if same else None
    # ties go to the value printed first
    return min(values, key=lambda value: (limit.margin(value.value), value.order))


def printed_context(folder, figure, occurrence):
    # the nearest line above the figure that is not a figure, such as 'release at 90.05 us: ...'
    # only a post script's output is read, since a deck's log also holds the simulator's own lines
    path = Path(folder) / "post.log"
    if not path.is_file():
        return ""
    seen = 0
    context = ""
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*\S+\s*$", line)
        if not match:
            if line.strip() and ":" not in line.split()[0]:
                context = line.split(":", 1)[0].strip()
            continue
        if match[1] == figure:
            seen += 1
            if seen == occurrence:
                return context
    return ""


def rows(config, report, values, table, pending, name):
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    figures = report["figures"]
    result = []
    for spec in config.get("spec", []):
        row = spec["name"]
        about = spec.get("about", row)
        if about not in table:
            raise MeasureError(f"the sign-off table has no row {about!r} ({row}), "
                               "so it comes from another configuration")
        limit = Limit(spec.get("min"), spec.get("max"))
        reported = figures.get(f"spec.{row}")
        found = worst(values.get(row, []), limit, reported)
        if found is None and reported is not None and values.get(row):
            raise MeasureError(f"row {row}: report.json gives {reported}, which values.csv does not hold, "
                               "so the two files come from different runs")
        if found is not None and reported is not None and not math.isclose(
                found.value, reported, rel_tol=SAME_RUN, abs_tol=1e-12):
            raise MeasureError(f"row {row}: the worst of values.csv is {found.value} but report.json "
                               f"gives {reported}, so the two files come from different runs")
        # a figure of the layout itself, such as an area, has no line in values.csv
        if found is None and reported is not None:
            found = Value(table[about]["Where"], float(reported), spec.get("unit", ""), "layout", 0)
        item = items.get(row, {})
        reason = item.get("pending") or pending.get(f"{name}:spec:{row}", "")
        result.append(Row(row, about, spec["figure"], spec.get("unit", ""), limit,
                          bool(spec.get("stretch")), verdict_word(table[about]["Status"]), reason, found, ""))
    return result


def occurrence(values, chosen):
    return sum(1 for value in values if value.where == chosen.where and value.order <= chosen.order)


def folder_name(where):
    # 'ff_hot iload=0.0 vsel=1 sample 4' names the run folder ff_hot_iload_0.0_vsel_1_sample_4
    return re.sub(r"[ =]", "_", where.strip())
