from dataclasses import dataclass

import numpy as np

from .reading import MeasureError

LOAD_WINDOW = (35e-6, 45e-6)
NO_LOAD_WINDOW = (55e-6, 60e-6)
# bench light steps the load from 5 to 10 and 15 uA at 45 and 65 us, and each window ends a step
LIGHT_WINDOWS = ((40e-6, 45e-6), (60e-6, 65e-6), (80e-6, 85e-6))
# device nodes are d g s b for a MOS and c0 c1 for a MIM capacitor
GATE_PAIRS = (("gate-source", 1, 2), ("gate-drain", 1, 0), ("gate-body", 1, 3))
MIM_PAIRS = (("top-bottom", 0, 1),)
DEVICES_PER_PASS = 64


@dataclass
class Stress:
    volts: float
    device: str
    pair: str
    time: float


def microseconds(span):
    return f"{span[0] * 1e6:g} to {span[1] * 1e6:g} us"


def window(time, span, *columns):
    start, end = span
    # wrdata keeps nine digits of time, so a run that stops at the window end may read just short of it
    slack = 1e-8 * end
    if time[0] > start + slack or time[-1] < end - slack:
        raise MeasureError(f"the run covers {microseconds((time[0], time[-1]))}, "
                           f"not the whole window {microseconds(span)}")
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the window {microseconds(span)} holds fewer than two samples")
    clipped = np.concatenate(([start], time[inside], [end]))
    pieces = [np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
              for values in columns]
    return clipped, pieces


def weights(time):
    steps = np.diff(time)
    return np.concatenate((steps, [0.0])) / 2 + np.concatenate(([0.0], steps)) / 2


def time_mean(time, values):
    return float(np.sum(weights(time) * values) / (time[-1] - time[0]))


def target_level(target):
    level = float(target[0])
    if level <= 0 or np.ptp(target) > 1e-6 * level:
        raise MeasureError("node target is not a constant positive voltage")
    return level


def worst_error_pct(time, vout, target, span):
    level = target_level(target)
    _, (volts,) = window(time, span, vout)
    worst = volts[np.argmax(np.abs(volts - level))]
    return 100 * (worst - level) / level


def mean_volts(time, vout, span):
    clipped, (volts,) = window(time, span, vout)
    return time_mean(clipped, volts)


def whole_periods(time, clock, vin, span):
    edges = crossings(time, clock - vin / 2, rising=True)
    inside = edges[(edges >= span[0]) & (edges <= span[1])]
    if inside.size < 3:
        raise MeasureError(f"the window {microseconds(span)} holds fewer than two whole clock periods")
    return inside


def ripple_mv(time, vout, edges):
    _, (volts,) = window(time, (edges[0], edges[-1]), vout)
    return 1e3 * float(np.ptp(volts))


def drift_mv(time, vout, edges):
    first = mean_volts(time, vout, (edges[0], edges[1]))
    last = mean_volts(time, vout, (edges[-2], edges[-1]))
    return 1e3 * abs(last - first)


def input_power(vin, vin_source_current):
    return vin * -vin_source_current


def efficiency_pct(time, vout, load_current, vin, vin_source_current, span):
    clipped, (volts, amps, supply, drawn) = window(
        time, span, vout, load_current, vin, vin_source_current)
    power_in = time_mean(clipped, input_power(supply, drawn))
    if power_in <= 0:
        raise MeasureError(f"input power in the window {microseconds(span)} is not positive")
    return 100 * time_mean(clipped, volts * amps) / power_in


def input_power_mw(time, vin, vin_source_current, span):
    clipped, (supply, drawn) = window(time, span, vin, vin_source_current)
    return 1e3 * time_mean(clipped, input_power(supply, drawn))


def crossings(time, values, rising):
    above = values >= 0
    found = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[found], values[found + 1]
    fraction = before / (before - after)
    return time[found] + fraction * (time[found + 1] - time[found])


def rising_edge(time, values, level):
    edges = crossings(time, values - level, rising=True)
    return float(edges[0]) if edges.size else None


def enable_edges(time, en, vin, rising):
    # while VIN ramps up from zero, EN and VIN/2 are both near zero and cross at random
    edges = crossings(time, en - vin / 2, rising)
    return edges[np.interp(edges, time, vin) >= 0.5 * np.max(vin)]


def enable_time(time, en, vin):
    edges = enable_edges(time, en, vin, rising=True)
    if not edges.size:
        raise MeasureError("EN never rises through half of VIN")
    return float(edges[0])


def startup_us(time, en, vin, vout, target):
    level = 0.9 * target_level(target)
    start = enable_time(time, en, vin)
    later = time > start
    clipped = np.concatenate(([start], time[later]))
    volts = np.concatenate(([np.interp(start, time, vout)], vout[later]))
    if volts[0] >= level:
        return 0.0, True
    reached = rising_edge(clipped, volts, level)
    # never reached, so the time from enable to the end of the run is a lower bound
    if reached is None:
        return 1e6 * float(time[-1] - start), False
    return 1e6 * (reached - start), True


def worst_across(waves, devices, pairs):
    peaks = np.empty((len(devices), len(pairs)))
    rows = np.empty((len(devices), len(pairs)), dtype=int)
    for first in range(0, len(devices), DEVICES_PER_PASS):
        group = devices[first:first + DEVICES_PER_PASS]
        # peaks of each pair
        for column, (_, one, other) in enumerate(pairs):
            ones = np.column_stack([waves.column(device.nodes[one]) for device in group])
            others = np.column_stack([waves.column(device.nodes[other]) for device in group])
            stress = np.abs(ones - others)
            worst = stress.argmax(axis=0)
            peaks[first:first + len(group), column] = stress[worst, np.arange(len(group))]
            rows[first:first + len(group), column] = worst
    # ties go to the first device of the netlist, then to the first pair
    device, column = np.unravel_index(np.argmax(peaks), peaks.shape)
    return Stress(float(peaks[device, column]), devices[device].name, pairs[column][0],
                  float(waves.time[rows[device, column]]))


def gate_stress(waves, mos):
    if not mos:
        raise MeasureError("the netlist holds no MOS")
    return worst_across(waves, mos, GATE_PAIRS)


def mim_stress(waves, mim):
    if not mim:
        raise MeasureError("the netlist holds no MIM capacitor")
    return worst_across(waves, mim, MIM_PAIRS)
