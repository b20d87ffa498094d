import json
import math
import re
from pathlib import Path


class LogicError(Exception):
    pass


def bench_figure(text, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for line in text.splitlines() if (match := pattern.match(line))]
    if len(values) != 1:
        raise LogicError(f"the simulation printed {len(values)} lines '{name} = N', not one")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"the flow wrote no {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LogicError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise LogicError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LogicError(f"{path} has no finite {key}, it reads {value!r}")
    return value


def drc_markers(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"the flow wrote no {path}")
    return sum(1 for line in path.read_text().splitlines() if line.lstrip().startswith("violation type:"))


def flow_figures(logs, reports):
    logs, reports = Path(logs), Path(reports)

    # routing
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    drc = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)
    markers = drc_markers(reports / "5_route_drc.rpt")
    if markers != drc:
        raise LogicError(f"5_route_drc.rpt lists {markers} violations and the router's metrics {drc}")
    global_path = logs / "5_1_grt.json"
    congestion = metric(read_metrics(global_path), "globalroute__design__violations", global_path)

    # timing
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    return {
        "violations": int(drc + antenna + congestion),
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", final_path),
    }
