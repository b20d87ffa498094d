import numpy as np
import pytest

from pixelboost import events
from pixelboost.events import Event
from pixelboost.reading import MeasureError
from synthetic import EVENTS, EVENTS_END, MICRO, events_run, pwl
from test_post import figures_of, post


def waveform(points, end=40.0, count=40001):
    time = np.linspace(0, end, count) * MICRO
    return time, pwl(time, points)


def recovery(points, kind="release", at=10.0, end=40.0, target=3.3):
    time, vout = waveform(points, end)
    event = Event(kind, at * MICRO, at * MICRO)
    return events.recovery(time, vout, np.full_like(time, target), event, end * MICRO)


def test_overshoot_peak_and_return_times():
    result = recovery([(0, 3.3), (10, 3.3), (12, 3.5), (22, 3.3), (40, 3.3)])
    assert result.peak_pct == pytest.approx(100 * 0.2 / 3.3)
    assert result.peak_time == pytest.approx(12e-6)
    # 3.5 V falls by 0.02 V/us through 3.399 V and 3.333 V
    assert result.times_us == pytest.approx([2 + 0.101 / 0.02, 2 + 0.167 / 0.02], rel=1e-6)
    assert result.reached == [True, True]


@pytest.mark.parametrize("larger_first", [True, False])
def test_peak_is_the_larger_of_two_overshoots(larger_first):
    heights = (3.45, 3.40) if larger_first else (3.40, 3.45)
    result = recovery([(0, 3.3), (10, 3.3), (12, heights[0]), (14, 3.3), (20, heights[1]),
                       (22, 3.3), (40, 3.3)])
    assert result.peak_pct == pytest.approx(100 * 0.15 / 3.3)
    assert result.peak_time == pytest.approx((12e-6 if larger_first else 20e-6))


def test_an_output_that_only_dips_has_no_peak():
    result = recovery([(0, 3.3), (10, 3.3), (11, 3.1), (15, 3.3), (40, 3.3)])
    assert result.peak_pct == 0.0
    assert result.times_us[0] == pytest.approx(1 + 4 * (0.2 - 0.099) / 0.2, rel=1e-6)


def test_an_output_inside_the_band_recovers_at_once():
    result = recovery([(0, 3.3), (10, 3.3), (12, 3.31), (40, 3.3)])
    assert result.times_us == [0.0, 0.0]
    assert result.reached == [True, True]


def test_an_output_still_outside_at_the_end_gives_the_window_and_a_flag():
    result = recovery([(0, 3.3), (10, 3.3), (12, 3.5), (40, 3.45)])
    assert result.times_us == pytest.approx([30.0, 30.0])
    assert result.reached == [False, False]


def test_a_step_down_counts_its_peak_only_after_reaching_the_new_target():
    # 3.8 V falls through 3.3 V at 12 us, undershoots and rises to 3.36 V at 16 us
    result = recovery([(0, 3.8), (10, 3.8), (12, 3.3), (13, 3.25), (16, 3.36), (20, 3.3), (40, 3.3)],
                      kind="range_down")
    assert result.peak_pct == pytest.approx(100 * 0.06 / 3.3)
    assert result.peak_time == pytest.approx(16e-6)
    assert result.times_us[0] == pytest.approx(2 * (0.5 - 0.099) / 0.5, rel=1e-6)


def test_a_step_down_that_never_arrives_counts_the_whole_window():
    result = recovery([(0, 3.8), (10, 3.8), (20, 3.6), (40, 3.6)], kind="range_down")
    assert result.peak_pct == pytest.approx(100 * 0.5 / 3.3, rel=1e-4)
    assert result.reached == [False, False]


def test_a_step_up_that_never_arrives_has_no_peak():
    result = recovery([(0, 3.3), (10, 3.3), (20, 3.7), (40, 3.7)], kind="range_up", target=3.8)
    assert result.peak_pct == 0.0
    assert result.reached == [True, False]
    assert result.times_us[0] == pytest.approx(10 * (0.5 - 0.114) / 0.4, rel=1e-6)


def test_a_step_up_counts_its_overshoot_against_the_new_target():
    result = recovery([(0, 3.3), (10, 3.3), (12, 3.9), (16, 3.8), (40, 3.8)], kind="range_up",
                      target=3.8)
    assert result.peak_pct == pytest.approx(100 * 0.1 / 3.8)


def event_waves(change=None):
    points = dict(EVENTS)
    if change:
        change(points)
    time = np.linspace(0, EVENTS_END, 280001) * MICRO
    columns = {name: pwl(time, values) for name, values in points.items()}
    clock = np.where((time > 45e-6) & (time < 55e-6), 1.8, 0.9 + 0.9 * np.sign(np.sin(2e7 * np.pi * time)))
    return (time, columns["en"], clock, columns["vin"], columns["vsense#branch"], columns["target"],
            columns["vout"])


def test_events_are_found_in_order_with_their_start_and_end():
    found = events.find_events(*event_waves())
    assert [event.kind for event in found] == ["enable", "clock", "range_down", "release", "restore",
                                               "range_up"]
    times = [event.time / MICRO for event in found]
    assert times == pytest.approx([30.05, 55.05, 70.0005, 90.05, 105.05, 120.0005], abs=1e-3)
    assert found[0].start / MICRO == pytest.approx(25.05, abs=1e-3)
    assert found[1].start / MICRO == pytest.approx(45.0, abs=1e-3)


def test_windows_end_where_the_next_event_starts():
    found = events.find_events(*event_waves())
    windows = events.event_windows(found, EVENTS_END * MICRO)
    assert [end / MICRO for _, end in windows] == pytest.approx(
        [45.0, 70.0005, 90.05, 105.05, 120.0005, 140.0], abs=1e-3)


def no_reenable(points):
    points["en"] = [(0, 0.0), (5, 0.0), (5.1, 1.8), (140, 1.8)]


def no_range(points):
    points["target"] = [(0, 3.8), (140, 3.8)]


def never_settles(points):
    points["vout"] = [(0, 0.0), (140, 3.0)]


@pytest.mark.parametrize("change, message", [
    (no_reenable, "no enable event"),
    (no_range, "no range_down, no range_up event"),
    (never_settles, "never reached 90% of target"),
])
def test_a_run_without_every_event_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        events.find_events(*event_waves(change))


def test_post_prints_each_event(tmp_path):
    result = post("events", folder=events_run(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert len(found["peak_pct"]) == 6
    assert len(found["recover_us"]) == 6
    assert len(found["recover_1pct_us"]) == 6
    # enable, clock, range down, release, restore, range up
    expected_peaks = [100 * 0.2 / 3.8, 0.0, 100 * 0.05 / 3.3, 100 * 0.15 / 3.3, 0.0, 100 * 0.1 / 3.8]
    assert found["peak_pct"] == pytest.approx(expected_peaks, rel=1e-3, abs=1e-6)
    assert found["recover_us"][0] == pytest.approx(32 + 0.086 / 0.05 - 30.05, rel=1e-3)
    assert "enable at 30.05 us: peak 5.26% at 32.00 us" in result.stdout
    assert "vg_max_v" in found and "vmim_max_v" in found
    assert "recover_note" not in result.stdout


def test_post_notes_an_event_that_never_recovers(tmp_path):
    def stuck(points):
        points["vout"] = [point for point in points["vout"] if point[0] < 124] + [(124, 3.5), (140, 3.5)]
    result = post("events", folder=events_run(tmp_path, change=stuck))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["recover_us"][-1] == pytest.approx(140 - 120.0005, rel=1e-4)
    assert "recover_note: vout was not back within 3% of target before the range_up window ended" \
        in result.stdout


def test_post_fails_without_the_clock(tmp_path):
    folder = events_run(tmp_path)
    data = folder / "events.dat"
    lines = data.read_text().splitlines()
    names = lines[0].split()
    column = names.index("clk")
    names[column] = "clock"
    data.write_text("\n".join([" ".join(names)] + lines[1:]) + "\n")
    result = post("events", folder=folder)
    assert result.returncode != 0
    assert "no column clk" in result.stderr
    assert result.stdout == ""
