import argparse
import math
import os
import sys
from pathlib import Path

from . import figures
from .reading import MeasureError, flatten, read_netlist, read_wrdata

BENCH_NODES = ("vin", "vvin#branch", "vout", "vsense#branch", "en", "target")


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


def top(folder, load=figures.LOAD_WINDOW, no_load=figures.NO_LOAD_WINDOW):
    # input files
    for name in ("run.sp", "top.dat"):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder / name} is missing")
    flat = flatten(read_netlist(folder / "run.sp"))
    waves = read_wrdata(folder / "top.dat")
    waves.require(BENCH_NODES)
    waves.require_devices(flat.mos + flat.mim)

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
    gate = figures.gate_stress(waves, flat.mos)
    mim = figures.mim_stress(waves, flat.mim)
    lines = flat.notes + [
        figure("vout_v", figures.mean_volts(time, vout, load)),
        figure("vout_err_pct", figures.worst_error_pct(time, vout, target, load)),
        figure("vout_err_pct", figures.worst_error_pct(time, vout, target, no_load)),
        figure("ripple_mv", figures.ripple_mv(time, vout, load)),
        figure("eff_pct", figures.efficiency_pct(time, vout, load_current, vin, drawn, load)),
        figure("t90_us", t90),
        figure("pin_noload_mw", figures.input_power_mw(time, vin, drawn, no_load)),
        figure("vg_max_v", gate.volts),
        stress_line("vg_max_device", gate),
        figure("vmim_max_v", mim.volts),
        stress_line("vmim_max_device", mim),
    ]
    if not reached:
        lines.append("t90_note: vout never reached 90% of target, "
                     "so t90_us is the time from enable to the end of the run")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pixelboost.post",
        description="Print the figures of a bench run as name = number lines.")
    parser.add_argument("bench", choices=["top"])
    parser.add_argument("--dir", help="run folder, by default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    try:
        lines = top(run_folder(options.dir))
    except MeasureError as error:
        print(f"pixelboost.post {options.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
