import csv
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import figures
from .reading import MeasureError, finite_number, read_wrdata

SIZE_INCHES = (6.4, 4.0)
DPI = 100
LOAD_STEP_COLUMNS = ("time_s", "load_a", "range", "vpump_v", "vout_v")
SPECTRUM_COLUMNS = ("frequency_hz", "vpump_v", "vout_v")
TOP_COLUMNS = ("vin", "vvin#branch", "vout", "vsense#branch", "en", "target", "xtop.vpump")
EVENTS_COLUMNS = ("vin", "en", "vout", "vsense#branch", "target")
CORNER_STYLES = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


@dataclass
class Efficiency:
    load_ua: list
    percent: list


@dataclass
class Step:
    time: float
    load_a: float
    excursion_v: float


def printed(path, name):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = [line for line in lines if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not found:
        raise MeasureError(f"{path} prints no {name}")
    text = found[-1].split("=", 1)[1].strip()
    return finite_number(text, f"{path} prints {name}")


def read_records(path, columns):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None:
                raise MeasureError(f"{path} is empty")
            header = [name.strip() for name in header]
            missing = [name for name in columns if name not in header]
            if missing:
                raise MeasureError(f"{path} has no column {', '.join(missing)}")
            rows = []
            for number, line in enumerate(reader, start=2):
                if not line:
                    continue
                if len(line) != len(header):
                    raise MeasureError(f"{path} line {number} has {len(line)} fields, not {len(header)}")
                try:
                    rows.append([float(line[header.index(name)]) for name in columns])
                except ValueError:
                    raise MeasureError(f"{path} line {number} holds a value that is not a number") from None
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    data = np.array(rows, dtype=float).reshape(-1, len(columns))
    if data.shape[0] < 2:
        raise MeasureError(f"{path} has fewer than two rows of data")
    if not np.isfinite(data).all():
        raise MeasureError(f"{path} has values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has {columns[0]} that does not rise from row to row")
    return {name: data[:, index] for index, name in enumerate(columns)}


def load_steps(record, settle_fraction=1e-3):
    # each change of load_a by more than a thousandth of its largest value starts a step
    time, load, vout = record["time_s"], record["load_a"], record["vout_v"]
    scale = max(float(np.max(np.abs(load))), 1e-12)
    changes = np.flatnonzero(np.abs(np.diff(load)) > settle_fraction * scale) + 1
    starts = [index for position, index in enumerate(changes)
              if position == 0 or index - changes[position - 1] > 1]
    # a RANGE change ends a step's window, since VOUT then moves to the other target
    range_changes = np.flatnonzero(np.diff(record["range"]) != 0) + 1
    steps = []
    for position, start in enumerate(starts):
        end = starts[position + 1] if position + 1 < len(starts) else len(time)
        later = range_changes[range_changes > start]
        if later.size:
            end = min(end, int(later[0]))
        before = vout[start - 1]
        swing = vout[start:end] - before
        steps.append(Step(float(time[start]), float(load[start]), float(swing[np.argmax(np.abs(swing))])))
    if not steps:
        raise MeasureError("the load-step record holds no load step")
    return steps


def largest_tone(record, column="vout_v"):
    frequency, amplitude = record["frequency_hz"], record[column]
    above = frequency > 0
    if not above.any():
        raise MeasureError("the ripple spectrum holds no frequency above 0 Hz")
    index = int(np.argmax(np.where(above, np.abs(amplitude), -np.inf)))
    return float(frequency[index]), float(abs(amplitude[index]))


def efficiency(top_folder, light_folder):
    loads, percent = [], []
    if light_folder is not None:
        waves = read_wrdata(Path(light_folder) / "light.dat", columns=TOP_COLUMNS[:4])
        for span in figures.LIGHT_WINDOWS:
            loads.append(1e6 * figures.mean_volts(waves.time, waves.column("vsense#branch"), span))
            percent.append(window_efficiency(waves, span))
    waves = read_wrdata(Path(top_folder) / "top.dat", columns=TOP_COLUMNS[:4])
    loads.append(1e6 * figures.mean_volts(waves.time, waves.column("vsense#branch"), figures.LOAD_WINDOW))
    percent.append(window_efficiency(waves, figures.LOAD_WINDOW))
    return Efficiency(loads, percent)


def window_efficiency(waves, span):
    return figures.efficiency_pct(waves.time, waves.column("vout"), waves.column("vsense#branch"),
                                  waves.column("vin"), waves.column("vvin#branch"), span)


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    drawing, axes = pyplot.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return drawing, [axis for (axis,) in axes]


def save(drawing, path):
    from matplotlib import pyplot
    drawing.tight_layout()
    # no software tag, so a rerun on the same data writes the same file
    drawing.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(drawing)


def plot_startup(runs, path):
    drawing, (axis,) = figure()
    for label, waves in runs:
        time = 1e6 * waves.time
        line, = axis.plot(time, waves.column("vout"), linewidth=1, label=f"VOUT, {label}")
        axis.plot(time, waves.column("xtop.vpump"), linewidth=0.6, alpha=0.6, color=line.get_color(),
                  label=f"VPUMP, {label}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(drawing, path)


def plot_efficiency(curves, path):
    drawing, (axis,) = figure()
    for (corner, label, dashed), curve in curves:
        axis.plot(curve.load_ua, curve.percent, marker="o", markersize=3, linewidth=1,
                  linestyle="--" if dashed else "-", color=CORNER_STYLES.get(corner),
                  label=f"{corner}, {label}")
    axis.set_xlabel("load current (uA)")
    axis.set_ylabel("efficiency (%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(drawing, path)


def plot_spectrum(record, path):
    drawing, (axis,) = figure()
    above = record["frequency_hz"] > 0
    for column, label in (("vpump_v", "VPUMP"), ("vout_v", "VOUT")):
        axis.loglog(record["frequency_hz"][above], np.abs(record[column][above]), linewidth=0.8, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("amplitude (V)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(drawing, path)


def plot_loop(curves, path):
    drawing, (magnitude, phase) = figure(rows=2)
    for label, waves in curves:
        frequency = waves.column("frequency")
        line, = magnitude.semilogx(frequency, waves.column("tdb"), linewidth=1, label=label)
        phase.semilogx(frequency, waves.column("tph"), linewidth=1, color=line.get_color())
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    magnitude.legend(fontsize=7)
    save(drawing, path)


def plot_noise(curves, path):
    drawing, (axis,) = figure()
    for label, waves in curves:
        axis.loglog(waves.column("frequency"), 1e9 * waves.column("onoise_spectrum"), linewidth=1, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(drawing, path)


def plot_load_step(record, path):
    drawing, (output, load) = figure(rows=2)
    time = 1e3 * record["time_s"]
    output.plot(time, record["vout_v"], linewidth=0.8)
    load.plot(time, 1e6 * record["load_a"], linewidth=0.8, color="tab:orange")
    output.set_ylabel("VOUT (V)")
    load.set_ylabel("load (uA)")
    load.set_xlabel("time (ms)")
    for axis in (output, load):
        axis.grid(alpha=0.3)
    save(drawing, path)


def plot_circuit_steps(waves, spans, path):
    # one column for each load step, each from a little before its edge
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    drawing, axes = pyplot.subplots(2, len(spans), figsize=(2.2 * len(spans), 3.6), dpi=DPI, sharey="row",
                                    squeeze=False)
    for column, (start, end) in enumerate(spans):
        inside = (waves.time >= start) & (waves.time <= end)
        time = 1e6 * (waves.time[inside] - start)
        target = waves.column("target")[inside]
        axes[0][column].plot(time, 100 * (waves.column("vout")[inside] - target) / target, linewidth=0.8)
        axes[1][column].plot(time, 1e6 * waves.column("vsense#branch")[inside], linewidth=0.8, color="tab:orange")
        axes[1][column].set_xlabel("time (us)")
        for axis in (axes[0][column], axes[1][column]):
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("VOUT from target (%)")
    axes[1][0].set_ylabel("load (uA)")
    save(drawing, path)
