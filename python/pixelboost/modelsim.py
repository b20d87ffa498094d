import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .reading import MeasureError

ROOT = Path(__file__).resolve().parents[2]
SOURCES = (ROOT / "model" / "pb_model.sv", ROOT / "model" / "pb_model_bench.sv")
COLUMNS = ("time_s", "load_a", "range", "enable", "vpump_v", "vpf_v", "vout_v")
CLOCK_PERIOD_S = 100e-9


@dataclass
class Step:
    time_s: float
    load_a: float
    range_select: int
    enable: int


def ramp(time_s, edge_s, start_a, end_a, range_select, enable=1):
    # a load edge as a step in each nanosecond, the model's own step
    count = int(round(edge_s / 1e-9))
    if count < 1 or abs(count * 1e-9 - edge_s) > 1e-12:
        raise MeasureError("a load edge must last a whole number of nanoseconds")
    return [Step(time_s + index * 1e-9, start_a + (end_a - start_a) * index / count, range_select, enable)
            for index in range(1, count + 1)]


def write_schedule(path, steps):
    times = [step.time_s for step in steps]
    if not steps or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("a schedule needs steps in time order")
    lines = [f"{step.time_s:.9e} {step.load_a:.6e} {int(step.range_select)} {int(step.enable)}"
             for step in steps]
    Path(path).write_text("\n".join(lines) + "\n")


def tool(name):
    found = shutil.which(name)
    if not found:
        raise MeasureError(f"{name} is not installed, so the model cannot run")
    return found


def run(parameter_file, steps, stop_s, sample_s, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = Path(parameter_file).resolve()
    if not parameter_file.is_file():
        raise MeasureError(f"parameter file {parameter_file} is missing")
    schedule = folder / "schedule.txt"
    samples = folder / "samples.csv"
    compiled = folder / "pb_model_bench.vvp"
    write_schedule(schedule, steps)
    samples.unlink(missing_ok=True)

    compile_line = [tool("iverilog"), "-g2012", f'-DPARAMETER_FILE="{parameter_file}"',
                    "-o", str(compiled), *map(str, SOURCES)]
    run_line = [tool("vvp"), "-n", str(compiled), f"+schedule={schedule}", f"+samples={samples}",
                f"+sample_ns={sample_s * 1e9:.6g}", f"+stop_s={stop_s:.9e}"]
    for line in (compile_line, run_line):
        result = subprocess.run(line, capture_output=True, text=True)
        (folder / "icarus.log").open("a").write(" ".join(line) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise MeasureError(f"{Path(line[0]).name} failed, see {folder / 'icarus.log'}:\n"
                               + (result.stdout + result.stderr).strip()[-2000:])
    return read_samples(samples)


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().strip().split(",")
    if tuple(header) != COLUMNS:
        raise MeasureError(f"{path} has the columns {header}, not {list(COLUMNS)}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds fewer than two samples or a value that is not a number")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def period_mean(samples, column, start_s, periods):
    # whole clock periods from start_s; the bench clock has its rising edges on multiples of 100 ns
    end_s = start_s + periods * CLOCK_PERIOD_S
    time = samples["time_s"]
    spacing = time[1] - time[0]
    if time[0] > start_s + spacing or time[-1] < end_s - spacing:
        raise MeasureError(f"the model's record does not cover {start_s * 1e6:g} to {end_s * 1e6:g} us")
    inside = (time > start_s - 1e-13) & (time < end_s - 1e-13)
    if np.count_nonzero(inside) < 2 * periods:
        raise MeasureError("the model's record holds too few samples in the averaging window")
    return float(np.mean(samples[column][inside]))
