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


def clock_points(end, hold=None, period=0.1, offset=0.03, edge=0.001, high=1.8):
    # rising edges through half of high at offset + k period, held high over hold
    points = []
    for index in range(int(end / period) + 1):
        rise = offset + index * period
        fall = rise + period / 2
        if hold and hold[0] < rise < hold[1]:
            continue
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high)]
        if not (hold and hold[0] < fall < hold[1] + period / 2):
            points += [(fall - edge / 2, high), (fall + edge / 2, 0.0)]
    return [(0, 0.0)] + [point for point in points if 0 < point[0] < end] + [(end, points[-1][1])]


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
    clock = clock_points(end)
    time = grid(*TOP.values(), ripple_points(), clock, end=end)
    columns = {name: pwl(time, points) for name, points in TOP.items()}
    columns["clk"] = pwl(time, clock)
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


# part 0: start-up, EN off and on, clock hold, RANGE down
MODES_END = 85.0
MODES = {
    "vin": [(0, 0.0), (2, 1.8), (85, 1.8)],
    "en": [(0, 0.0), (5, 0.0), (5.1, 1.8), (25, 1.8), (25.1, 0.0), (30, 0.0), (30.1, 1.8), (85, 1.8)],
    "target": [(0, 3.8), (70, 3.8), (70.001, 3.3), (85, 3.3)],
    "vsense#branch": [(0, 0.0), (6, 50e-6), (85, 50e-6)],
    "vvin#branch": [(0, 0.0), (2, -300e-6), (85, -300e-6)],
    "xtop.vpump": [(0, 0.0), (2, 1.8), (5, 1.8), (15, 5.0), (85, 5.0)],
    "xtop.xreg.pg": [(0, 0.0), (5, 0.0), (6, 4.0), (85, 4.0)],
    "part": [(0, 0.0), (85, 0.0)],
    "vout": [(0, 0.0), (5, 0.0), (15, 3.8), (25, 3.8), (30, 2.6), (32, 4.0), (36, 3.8), (45, 3.8),
             (55, 1.7), (60, 3.8), (70, 3.8), (72, 3.2), (74, 3.35), (78, 3.3), (85, 3.3)],
}
MODES_HOLD = (45.0, 55.0)

# part 1: start-up at 3.3 V, load released and restored, RANGE up, load released and restored at 3.8 V
LOADS_END = 100.0
LOADS = {
    "vin": [(0, 0.0), (2, 1.8), (100, 1.8)],
    "en": [(0, 0.0), (5, 0.0), (5.1, 1.8), (100, 1.8)],
    "target": [(0, 3.3), (55, 3.3), (55.001, 3.8), (100, 3.8)],
    "vsense#branch": [(0, 0.0), (6, 50e-6), (25, 50e-6), (25.1, 0.0), (40, 0.0), (40.1, 50e-6), (70, 50e-6),
                      (70.1, 0.0), (85, 0.0), (85.1, 50e-6), (100, 50e-6)],
    "vvin#branch": [(0, 0.0), (2, -300e-6), (100, -300e-6)],
    "xtop.vpump": [(0, 0.0), (2, 1.8), (5, 1.8), (15, 5.0), (100, 5.0)],
    "xtop.xreg.pg": [(0, 0.0), (5, 0.0), (6, 4.0), (100, 4.0)],
    "part": [(0, 1.0), (100, 1.0)],
    # release at 3.3 V: peak 3.42 V, dip 3.28 V; restore at 3.3 V: dip 3.19 V, peak 3.31 V;
    # release at 3.8 V: peak 3.95 V and no dip; restore at 3.8 V: dip 3.66 V and no peak
    "vout": [(0, 0.0), (5, 0.0), (15, 3.3), (25.1, 3.3), (26, 3.42), (30, 3.28), (34, 3.3), (40.1, 3.3),
             (41, 3.19), (44, 3.31), (46, 3.3), (55, 3.3), (58, 3.85), (62, 3.8), (70.1, 3.8), (71, 3.95),
             (76, 3.8), (85.1, 3.8), (86, 3.66), (90, 3.8), (100, 3.8)],
}
PARTS = {0: (MODES, MODES_END, MODES_HOLD), 1: (LOADS, LOADS_END, None)}


def events_run(folder, part=0, change=None):
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "top" / name, folder / name)
    base, end, hold = PARTS[part]
    points = dict(base)
    if change:
        change(points)
    clock = clock_points(end, hold=hold)
    time = grid(*points.values(), clock, end=end, dense=(70.0, 72.0))
    columns = {name: pwl(time, values) for name, values in points.items()}
    columns["clk"] = pwl(time, clock)
    columns["supply"] = columns["vin"]
    write_wrdata(folder / "events.dat", time, columns)
    return folder


LIGHT = {
    "vin": [(0, 0.0), (2, 1.8), (85, 1.8)],
    "en": [(0, 0.0), (5, 0.0), (5.1, 1.8), (85, 1.8)],
    "target": [(0, 3.3), (85, 3.3)],
    "vsense#branch": [(0, 5e-6), (45, 5e-6), (45.1, 10e-6), (65, 10e-6), (65.1, 15e-6), (85, 15e-6)],
    "vvin#branch": [(0, 0.0), (2, -100e-6), (85, -100e-6)],
    "xtop.vpump": [(0, 0.0), (15, 5.5), (85, 5.5)],
    "xtop.xreg.pg": [(0, 0.0), (6, 5.0), (85, 5.0)],
    # 3 mV low with a 1 mV triangle at 5 uA, then a 1 mV/us settling tail at 10 uA, then 1% high at 15 uA
    "vout": [(0, 0.0), (5, 0.0), (20, 3.297), (45, 3.297), (46, 3.29), (60, 3.29), (65, 3.295),
             (66, 3.333), (85, 3.333)],
}


def light_run(folder, end=85.0):
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "top" / name, folder / name)
    ripple = ripple_points(40.0, 45.0, amplitude=0.5e-3)
    clock = clock_points(end)
    time = grid(*LIGHT.values(), ripple, clock, end=end, dense=(40.0, 41.0))
    columns = {name: pwl(time, points) for name, points in LIGHT.items()}
    columns["vout"] += pwl(time, [(0, 0.0), (39.99, 0.0), *ripple, (45.01, 0.0), (end, 0.0)])
    columns["clk"] = pwl(time, clock)
    columns["supply"] = columns["vin"]
    write_wrdata(folder / "light.dat", time, columns)
    return folder
