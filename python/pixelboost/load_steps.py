from dataclasses import dataclass

import numpy as np

from . import figures
from .reading import MeasureError


@dataclass
class Slew:
    rate_a_per_s: float
    reach_s: float


@dataclass
class Dip:
    level_v: float
    depth_v: float
    at_s: float


def checked(time, values, span, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError(f"{what}: time and values differ in shape")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not rise from sample to sample")
    start, end = span
    slack = 1e-8 * end
    if time.size < 2 or time[0] > start + slack or time[-1] < end - slack:
        raise MeasureError(f"{what}: the record does not cover {figures.microseconds(span)}")
    return time, values


def equivalent_slew(time, current, span, before_a, after_a, what="pass current"):
    # the ramp from before_a to after_a that leaves the same charge undelivered as the current does
    # until it first reaches after_a; a current that moves slowly and then fast gets the ramp of its dip
    time, current = checked(time, current, span, what)
    change = after_a - before_a
    if not np.isfinite(change) or change == 0:
        raise MeasureError(f"{what}: the levels before and after the step are equal or not numbers")
    inside = (time >= span[0]) & (time <= span[1])
    time, current = time[inside], current[inside]
    # shortfall is the distance still to go, in the direction of the step
    shortfall = (after_a - current) * np.sign(change)
    reached = np.flatnonzero(shortfall <= 0)
    if reached.size == 0:
        raise MeasureError(f"{what} never reached {1e6 * after_a:.4g} uA in {figures.microseconds(span)}")
    last = int(reached[0])
    if last == 0:
        raise MeasureError(f"{what} already stood at its new level when the step began")
    fraction = shortfall[last - 1] / (shortfall[last - 1] - shortfall[last])
    end = time[last - 1] + fraction * (time[last] - time[last - 1])
    edges = np.concatenate((time[:last], [end]))
    gaps = np.concatenate((shortfall[:last], [0.0]))
    charge = float(np.sum(np.diff(edges) * (gaps[1:] + gaps[:-1]) / 2))
    if charge <= 0:
        raise MeasureError(f"{what}: no charge was left undelivered after the step")
    return Slew(change * change / (2 * charge), float(end - span[0]))


def dip_below(time, vout, step_s, settled, search_end_s, what="VOUT"):
    # the settled level is the time mean over the window before the step, and the dip is the lowest point after it
    time, vout = checked(time, vout, (settled[0], search_end_s), what)
    if not settled[0] < settled[1] <= step_s < search_end_s:
        raise MeasureError(f"{what}: the settled window must end by the step, and the search follow it")
    level = figures.mean_volts(time, vout, settled)
    after = (time > step_s) & (time <= search_end_s)
    if np.count_nonzero(after) < 3:
        raise MeasureError(f"{what}: fewer than three samples after the step")
    lowest = int(np.argmin(vout[after]))
    if lowest == np.count_nonzero(after) - 1:
        raise MeasureError(f"{what} was still falling at {search_end_s * 1e6:g} us, the end of its search")
    depth = level - float(vout[after][lowest])
    if depth <= 0:
        raise MeasureError(f"{what} never fell below its settled level after the step")
    return Dip(level, depth, float(time[after][lowest] - step_s))
