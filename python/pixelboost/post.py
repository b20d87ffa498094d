import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import events, figures
from .reading import MeasureError, flatten, read_netlist, read_wrdata

BENCH_NODES = ("vin", "vvin#branch", "vout", "vsense#branch", "en", "clk", "target")


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def stress_line(name, stress):
    return f"{name}: {stress.device} {stress.pair} at {stress.time * 1e6:.2f} us"


def read_run(folder, data):
    for name in ("run.sp", data):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder / name} is missing")
    flat = flatten(read_netlist(folder / "run.sp"))
    waves = read_wrdata(folder / data)
    waves.require(BENCH_NODES)
    waves.require_devices(flat.mos + flat.mim)
    return flat, waves


def stress_lines(waves, flat):
    gate = figures.gate_stress(waves, flat.mos)
    mim = figures.mim_stress(waves, flat.mim)
    return [
        figure("vg_max_v", gate.volts),
        stress_line("vg_max_device", gate),
        figure("vmim_max_v", mim.volts),
        stress_line("vmim_max_device", mim),
    ]


def steady_lines(waves, span):
    time, vout = waves.time, waves.column("vout")
    edges = figures.whole_periods(time, waves.column("clk"), waves.column("vin"), span)
    return [
        figure("vout_err_pct", figures.worst_error_pct(time, vout, waves.column("target"), span)),
        figure("ripple_mv", figures.ripple_mv(time, vout, edges)),
        figure("drift_mv", figures.drift_mv(time, vout, edges)),
    ]


def top(folder, load=figures.LOAD_WINDOW, no_load=figures.NO_LOAD_WINDOW):
    flat, waves = read_run(folder, "top.dat")

    # bench waveforms
    time = waves.time
    vin = waves.column("vin")
    drawn = waves.column("vvin#branch")
    vout = waves.column("vout")
    load_current = waves.column("vsense#branch")
    en = waves.column("en")
    target = waves.column("target")

    # figures in print order
    t90, reached = figures.startup_us(time, en, vin, vout, target)
    lines = flat.notes + [
        figure("vout_v", figures.mean_volts(time, vout, load)),
        *steady_lines(waves, load),
        figure("vout_err_pct", figures.worst_error_pct(time, vout, target, no_load)),
        figure("eff_pct", figures.efficiency_pct(time, vout, load_current, vin, drawn, load)),
        figure("t90_us", t90),
        figure("pin_noload_mw", figures.input_power_mw(time, vin, drawn, no_load)),
        *stress_lines(waves, flat),
    ]
    if not reached:
        lines.append("t90_note: vout never reached 90% of target, "
                     "so t90_us is the time from enable to the end of the run")
    return lines


def light(folder, spans=figures.LIGHT_WINDOWS):
    flat, waves = read_run(folder, "light.dat")
    lines = list(flat.notes)
    for span in spans:
        drawn = figures.mean_volts(waves.time, waves.column("vsense#branch"), span)
        lines += [f"load window {figures.microseconds(span)}",
                  figure("load_ua", 1e6 * drawn), *steady_lines(waves, span)]
    return lines + stress_lines(waves, flat)


def event_lines(found, run_end, waves):
    time, vout, target = waves.time, waves.column("vout"), waves.column("target")
    lines = []
    for event, end in events.event_windows(found, run_end):
        result = events.recovery(time, vout, target, event, end)
        within = ", ".join(f"within {band:g}% after {value:.2f} us" + ("" if reached else " or more")
                           for band, value, reached in zip(events.BANDS, result.times_us, result.reached))
        peak = (f"peak {result.peak_pct:.2f}% at {result.peak_time * 1e6:.2f} us" if result.peak_pct > 0
                else "never above target")
        lines += [f"{event.kind} at {event.time * 1e6:.2f} us: {peak}, {within}",
                  figure("peak_pct", result.peak_pct),
                  figure("recover_us", result.times_us[0]),
                  figure("recover_1pct_us", result.times_us[1])]
        if not result.reached[0]:
            lines.append(f"recover_note: vout was not back within 3% of target before the {event.kind} "
                         "window ended, so recover_us is the length of that window")
        if event.kind in events.LOAD_KINDS:
            swing = events.excursion(time, vout, target, event, end)
            lines += [f"{event.kind} at {event.time * 1e6:.2f} us: dip {swing.dip_pct:.2f}% below target, "
                      f"peak {swing.peak_pct:.2f}% above",
                      figure("load_dip_pct", swing.dip_pct),
                      figure("load_peak_pct", swing.peak_pct),
                      figure("load_excursion_pct", swing.largest_pct)]
    return lines


def bench_part(waves):
    values = waves.column("part")
    part = float(values[0])
    if np.ptp(values) > 1e-6 or abs(part - round(part)) > 1e-6:
        raise MeasureError("node part is not one whole number through the run")
    return round(part)


def mode_changes(folder):
    flat, waves = read_run(folder, "events.dat")
    time = waves.time
    part = bench_part(waves)
    found = events.find_events(time, waves.column("en"), waves.column("clk"), waves.column("vin"),
                               waves.column("vsense#branch"), waves.column("target"), waves.column("vout"), part)
    return flat.notes + [f"part {part}"] + event_lines(found, float(time[-1]), waves) + stress_lines(waves, flat)


BENCHES = {"top": top, "light": light, "events": mode_changes}


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pixelboost.post",
        description="Print the figures of a bench run as name = number lines.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder, by default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    try:
        lines = BENCHES[options.bench](run_folder(options.dir))
    except MeasureError as error:
        print(f"pixelboost.post {options.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
