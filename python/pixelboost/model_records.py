import argparse
import sys
from pathlib import Path

import numpy as np

from . import modelsim, params, pumpfit
from .reading import MeasureError

# load steps between 0 and 50 uA, every 100 us, first in the 3.3 V range and then in the 3.8 V range
STEP_S = 100e-6
LOAD_PATTERN_A = (0.0, 50e-6, 10e-6, 50e-6, 0.0, 25e-6, 50e-6, 5e-6, 50e-6, 0.0)
ENABLE_S = 5e-6
RECORD_SAMPLE_S = 50e-9

# ripple at 50 uA in the 3.8 V range, over whole periods once settled
SPECTRUM_LOAD_A = 50e-6
SPECTRUM_SETTLE_S = 200e-6
SPECTRUM_PERIODS = 200
SPECTRUM_TOP_HZ = 100e6


def load_steps():
    steps = [modelsim.Step(0.0, 0.0, 0, 0)]
    time = ENABLE_S
    for range_select in (0, 1):
        for load in LOAD_PATTERN_A:
            steps.append(modelsim.Step(time, load, range_select, 1))
            time += STEP_S
    return steps, time


def load_step_record(parameter_file, folder):
    steps, stop = load_steps()
    samples = modelsim.run(parameter_file, steps, stop, RECORD_SAMPLE_S, folder / "load_step")
    columns = ("time_s", "load_a", "range", "vpump_v", "vout_v")
    table = np.column_stack([samples[name] for name in columns])
    return columns, table


def excursions(records):
    # the dip after each step from 0 to 50 uA and the peak after each step from 50 to 0 uA, 3.3 V range
    columns, table = records
    time, load, selected, vout = table[:, 0], table[:, 1], table[:, 2], table[:, 4]
    found = {"dip": [], "peak": []}
    for index in np.flatnonzero(np.diff(load) != 0) + 1:
        before, after = load[index - 1], load[index]
        if selected[index] > 0.5 or {before, after} != {0.0, max(LOAD_PATTERN_A)}:
            continue
        level = vout[index - 1]
        following = vout[(time >= time[index]) & (time < time[index] + STEP_S / 5)]
        if after > before:
            found["dip"].append(level - following.min())
        else:
            found["peak"].append(following.max() - level)
    if not found["dip"] or not found["peak"]:
        raise MeasureError("the load-step record holds no step between 0 and 50 uA in the 3.3 V range")
    return {name: max(values) for name, values in found.items()}


def amplitude_spectrum(values, step_s):
    # single-sided amplitude of each bin, the mean left out
    values = np.asarray(values, dtype=float)
    if values.size < 4 or not np.all(np.isfinite(values)):
        raise MeasureError("a spectrum needs four finite samples or more")
    spectrum = np.fft.rfft(values - values.mean()) / values.size
    amplitude = np.abs(spectrum)
    amplitude[1:] *= 2
    if values.size % 2 == 0:
        amplitude[-1] /= 2
    return np.fft.rfftfreq(values.size, step_s), amplitude


def ripple_spectrum(parameter_file, folder):
    stop = SPECTRUM_SETTLE_S + SPECTRUM_PERIODS * modelsim.CLOCK_PERIOD_S
    steps = [modelsim.Step(0.0, SPECTRUM_LOAD_A, 1, 0), modelsim.Step(ENABLE_S, SPECTRUM_LOAD_A, 1, 1)]
    samples = modelsim.run(parameter_file, steps, stop, 1e-9, folder / "ripple")
    inside = samples["time_s"] > SPECTRUM_SETTLE_S
    count = int(round(SPECTRUM_PERIODS * modelsim.CLOCK_PERIOD_S / 1e-9))
    if np.count_nonzero(inside) < count:
        raise MeasureError("the model's record is shorter than the spectrum's window")
    frequency, vpump = amplitude_spectrum(samples["vpump_v"][inside][:count], 1e-9)
    _, vout = amplitude_spectrum(samples["vout_v"][inside][:count], 1e-9)
    keep = frequency <= SPECTRUM_TOP_HZ
    return ("frequency_hz", "vpump_v", "vout_v"), np.column_stack([frequency[keep], vpump[keep], vout[keep]])


def write_csv(path, columns, table):
    np.savetxt(path, table, delimiter=",", header=",".join(columns), comments="", fmt="%.9g")


def plots(records, spectrum, corner, targets, load_step_png, spectrum_png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    columns, table = records
    time = table[:, 0] * 1e3
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 5.2), dpi=80)
    axes[0].plot(time, table[:, 1] * 1e6, color="tab:gray")
    axes[0].set_ylabel("load (uA)")
    axes[1].plot(time, table[:, 3], color="tab:red")
    axes[1].set_ylabel("VPUMP (V)")
    target = np.where(table[:, 2] > 0.5, targets[1], targets[0])
    axes[2].plot(time, 1e3 * (table[:, 4] - target), color="tab:blue")
    axes[2].set_ylabel("VOUT error (mV)")
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title(f"Model, load steps, 3.3 V then 3.8 V, corner {corner} (means over 50 ns)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(load_step_png)
    pyplot.close(figure)

    columns, table = spectrum
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=80)
    shown = table[:, 0] > 0
    axis.semilogy(table[shown, 0] / 1e6, table[shown, 1], color="tab:red", label="VPUMP")
    axis.semilogy(table[shown, 0] / 1e6, table[shown, 2], color="tab:blue", label="VOUT")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (V)")
    axis.set_title(f"Model, ripple at 50 uA, 3.8 V range, corner {corner}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(spectrum_png)
    pyplot.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pixelboost.model_records",
                                     description="Load-step record and ripple spectrum of the model.")
    parser.add_argument("corner", help="ss, tt or ff")
    parser.add_argument("--out", default="build/model", help="folder of the CSV files")
    parser.add_argument("--doc", default="doc", help="folder of the plots")
    options = parser.parse_args(arguments)
    try:
        corner = pumpfit.corner_name(options.corner)
        out = Path(options.out)
        parameter_file = out / f"{options.corner}.params"
        records = load_step_record(parameter_file, out / "runs")
        spectrum = ripple_spectrum(parameter_file, out / "runs")
        write_csv(out / "load_step.csv", *records)
        write_csv(out / "ripple_spectrum.csv", *spectrum)
        steps = excursions(records)
    except MeasureError as error:
        print(f"pixelboost.model_records: {error}", file=sys.stderr)
        return 1
    print(f"3.3 V range, 0 to 50 uA: dip {1e3 * steps['dip']:.1f} mV; 50 to 0 uA: peak {1e3 * steps['peak']:.1f} mV")
    print(f"wrote {out / 'load_step.csv'} ({len(records[1])} rows) and "
          f"{out / 'ripple_spectrum.csv'} ({len(spectrum[1])} rows)")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("pixelboost.model_records: matplotlib is missing, so no plot was drawn", file=sys.stderr)
        return 1
    doc = Path(options.doc)
    values = params.read(parameter_file)
    targets = [values["reference_v"] / values[name] for name in ("ratio_low", "ratio_high")]
    plots(records, spectrum, corner, targets, doc / "model_load_step.png", doc / "model_ripple_spectrum.png")
    print(f"wrote {doc / 'model_load_step.png'} and {doc / 'model_ripple_spectrum.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
