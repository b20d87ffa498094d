import shutil
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
MICRO = 1e-6


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, np.array(times) * MICRO, values)


def grid(*point_lists, end=60.0, dense=(35.0, 37.0), count=20000, seed=1):
    # random steps, with a dense stretch that an unweighted mean would favour
    generator = np.random.default_rng(seed)
    vertices = [time for points in point_lists for time, _ in points]
    fill = np.concatenate((generator.uniform(0, end, count),
                           generator.uniform(dense[0], dense[1], count)))
    time = np.unique(np.concatenate((vertices, fill, [0.0, end])))
    return time[time <= end] * MICRO


def write_wrdata(path, time, columns):
    names = ["time", *columns, "time"]
    data = np.column_stack([time, *columns.values(), time])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + " \n")
        np.savetxt(handle, data, fmt="% .15e")


def ripple_points(start=35.0, end=45.0, period=0.1, amplitude=1e-3):
    count = int(round((end - start) / (period / 2)))
    return [(start + index * period / 2, amplitude if index % 2 == 0 else -amplitude)
            for index in range(count + 1)]


TOP = {
    "vin": [(0, 0.0), (2, 1.8), (60, 1.8)],
    "en": [(0, 0.0), (5, 0.0), (5.1, 1.8), (60, 1.8)],
    "target": [(0, 3.8), (60, 3.8)],
    "vsense#branch": [(0, 50e-6), (45, 50e-6), (45.1, 0.0), (60, 0.0)],
    "vvin#branch": [(0, 0.0), (2, -300e-6), (35, -200e-6), (37, -200e-6), (37.001, -100e-6),
                    (45, -100e-6), (46, -40e-6), (60, -40e-6)],
    "xtop.vpump": [(0, 0.0), (2, 1.8), (5, 1.8), (15, 5.0), (19.9, 5.0), (20, 6.0),
                   (20.1, 5.0), (60, 5.0)],
    "xtop.xreg.pg": [(0, 0.0), (5, 0.0), (6, 4.0), (12.3, 4.0), (12.31, -0.5), (12.32, 4.0),
                     (60, 4.0)],
}


def top_vout(time):
    base = pwl(time, [(0, 0.0), (5, 0.0), (25, 3.8), (35, 3.78), (45, 3.775), (46, 3.8),
                      (55, 3.82), (60, 3.82)])
    ripple = pwl(time, [(0, 0.0), (34.99, 0.0), *ripple_points(), (45.01, 0.0), (60, 0.0)])
    return base + ripple


def top_columns(end=60.0):
    time = grid(*TOP.values(), ripple_points(), end=end)
    columns = {name: pwl(time, points) for name, points in TOP.items()}
    columns["vout"] = top_vout(time)
    columns["supply"] = columns["vin"] + 0.5 * -columns["vvin#branch"]
    return time, columns


def top_run(folder, end=60.0, drop=(), change=None):
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "top" / name, folder / name)
    time, columns = top_columns(end)
    for name in drop:
        del columns[name]
    if change:
        change(time, columns)
    write_wrdata(folder / "top.dat", time, columns)
    return folder
