from dataclasses import dataclass

import numpy as np

from .figures import crossings, enable_edges, window
from .reading import MeasureError

# bench events runs its mode changes and its load steps as two parts, selected by its parameter part
PARTS = {0: ("enable", "clock", "range_down"), 1: ("release", "restore", "range_up")}
LOAD_KINDS = ("release", "restore")
BANDS = (3.0, 1.0)
# a clock that does not cross half of VIN for this long is held
HOLD = 1e-6
# a target that moves by more than this has RANGE steps, taken where it crosses the middle of its span
TARGET_STEP = 0.1
# the load current is stepped through half of its largest value
LOAD_HALF = 0.5


@dataclass
class Event:
    kind: str
    start: float
    time: float


@dataclass
class Recovery:
    peak_pct: float
    peak_time: float
    times_us: list
    reached: list


@dataclass
class Excursion:
    dip_pct: float
    peak_pct: float

    @property
    def largest_pct(self):
        return max(self.dip_pct, self.peak_pct)


def target_steps(time, target):
    if np.ptp(target) < TARGET_STEP:
        return []
    level = target - (target.max() + target.min()) / 2
    ups = [Event("range_up", float(edge), float(edge)) for edge in crossings(time, level, rising=True)]
    downs = [Event("range_down", float(edge), float(edge)) for edge in crossings(time, level, rising=False)]
    return ups + downs


def enable_events(time, en, vin):
    rises = enable_edges(time, en, vin, rising=True)
    falls = enable_edges(time, en, vin, rising=False)
    events = []
    for rise in rises[1:]:
        before = falls[falls < rise]
        if before.size:
            events.append(Event("enable", float(before[-1]), float(rise)))
    return events


def clock_events(time, clock, vin):
    level = clock - vin / 2
    edges = np.sort(np.concatenate((crossings(time, level, rising=True),
                                    crossings(time, level, rising=False))))
    gaps = np.flatnonzero(np.diff(edges) > HOLD)
    return [Event("clock", float(edges[index]), float(edges[index + 1])) for index in gaps]


def load_events(time, load_current, after):
    level = load_current - LOAD_HALF * np.max(load_current)
    events = [Event("release", float(edge), float(edge)) for edge in crossings(time, level, rising=False)]
    events += [Event("restore", float(edge), float(edge)) for edge in crossings(time, level, rising=True)]
    return [event for event in events if event.time > after]


def settled(time, en, vin, vout, target):
    enables = enable_edges(time, en, vin, rising=True)
    if not enables.size:
        raise MeasureError("EN never rises through half of VIN")
    later = time > enables[0]
    reached = crossings(time[later], vout[later] - 0.9 * target[later], rising=True)
    if not reached.size:
        raise MeasureError("vout never reached 90% of target after enable, so no event can be timed")
    return float(reached[0])


def part_kinds(part):
    if part not in PARTS:
        raise MeasureError(f"part {part} is none of the bench's parts {', '.join(str(key) for key in PARTS)}")
    return PARTS[part]


def range_count(events, kind, time, target):
    levels = {round(float(np.interp(event.time, time, target)), 1) for event in events if event.kind == kind}
    return len(levels)


def find_events(time, en, clock, vin, load_current, target, vout, part):
    kinds = part_kinds(part)
    start = settled(time, en, vin, vout, target)
    events = (enable_events(time, en, vin) + clock_events(time, clock, vin)
              + target_steps(time, target) + load_events(time, load_current, start))
    events = sorted((event for event in events if event.start > start), key=lambda event: event.time)
    missing = [kind for kind in kinds if kind not in {event.kind for event in events}]
    if missing:
        raise MeasureError(f"part {part} shows no {', no '.join(missing)} event after start-up")
    # the load steps are taken in both ranges
    for kind in (kind for kind in LOAD_KINDS if kind in kinds):
        if range_count(events, kind, time, target) < 2:
            raise MeasureError(f"part {part} shows {kind} events in one range only, not in both")
    return events


def first_reach(time, vout, target, downward):
    # a step down reaches its target from above, a step up from below
    edges = crossings(time, (target - vout) if downward else (vout - target), rising=True)
    return float(edges[0]) if edges.size else None


def recovery(time, vout, target, event, end):
    clipped, (volts, targets) = window(time, (event.time, end), vout, target)
    # the target is constant between RANGE steps, which take a step or two of the run at either end
    level = float(np.median(targets))
    error = 100 * (volts - level) / level

    # peak above target
    peak_from = event.time
    if event.kind.startswith("range"):
        reach = first_reach(clipped, volts, level, downward=event.kind == "range_down")
        if reach is not None:
            peak_from = reach
        elif event.kind == "range_up":
            peak_from = end
    after = clipped >= peak_from
    peak_pct, peak_time = 0.0, peak_from
    if after.any() and error[after].max() > 0:
        index = np.flatnonzero(after)[np.argmax(error[after])]
        peak_pct, peak_time = float(error[index]), float(clipped[index])

    # return within each band
    times_us, reached = [], []
    for band in BANDS:
        outside = np.flatnonzero(np.abs(error) > band)
        if not outside.size:
            times_us.append(0.0)
            reached.append(True)
        elif outside[-1] == len(clipped) - 1:
            times_us.append(1e6 * (end - event.time))
            reached.append(False)
        else:
            last = outside[-1]
            gap = np.abs(error[last:last + 2]) - band
            back = clipped[last] + gap[0] / (gap[0] - gap[1]) * (clipped[last + 1] - clipped[last])
            times_us.append(1e6 * (back - event.time))
            reached.append(True)
    return Recovery(peak_pct, peak_time, times_us, reached)


def excursion(time, vout, target, event, end):
    _, (volts, targets) = window(time, (event.time, end), vout, target)
    level = float(np.median(targets))
    error = 100 * (volts - level) / level
    return Excursion(max(0.0, float(-error.min())), max(0.0, float(error.max())))


def event_windows(events, run_end):
    ends = [following.start for following in events[1:]] + [run_end]
    return list(zip(events, ends))
