import numpy as np
import pytest

from pixelboost import events
from pixelboost.events import Event
from pixelboost.reading import MeasureError
from synthetic import MICRO, PARTS, events_run, pwl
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


def test_an_excursion_reads_the_lowest_and_highest_point_of_its_window():
    time, vout = waveform([(0, 3.3), (10, 3.3), (11, 3.2), (13, 3.35), (16, 3.3), (30, 3.3), (31, 3.0),
                           (40, 3.0)])
    event = Event("restore", 10 * MICRO, 10 * MICRO)
    swing = events.excursion(time, vout, np.full_like(time, 3.3), event, 30 * MICRO)
    assert swing.dip_pct == pytest.approx(100 * 0.1 / 3.3)
    assert swing.peak_pct == pytest.approx(100 * 0.05 / 3.3)
    assert swing.largest_pct == pytest.approx(100 * 0.1 / 3.3)


@pytest.mark.parametrize("larger_first", [True, False])
def test_an_excursion_takes_the_deeper_of_two_dips(larger_first):
    depths = (3.15, 3.25) if larger_first else (3.25, 3.15)
    time, vout = waveform([(0, 3.3), (10, 3.3), (11, depths[0]), (13, 3.3), (15, depths[1]), (17, 3.3),
                           (40, 3.3)])
    event = Event("restore", 10 * MICRO, 10 * MICRO)
    swing = events.excursion(time, vout, np.full_like(time, 3.3), event, 40 * MICRO)
    assert swing.dip_pct == pytest.approx(100 * 0.15 / 3.3)
    assert swing.peak_pct == 0.0


@pytest.mark.parametrize("dip, peak", [(3.2, 3.35), (3.25, 3.4)])
def test_the_largest_excursion_is_the_dip_or_the_peak_whichever_is_larger(dip, peak):
    time, vout = waveform([(0, 3.3), (10, 3.3), (11, dip), (13, peak), (16, 3.3), (40, 3.3)])
    event = Event("release", 10 * MICRO, 10 * MICRO)
    swing = events.excursion(time, vout, np.full_like(time, 3.3), event, 40 * MICRO)
    assert swing.largest_pct == pytest.approx(100 * max(3.3 - dip, peak - 3.3) / 3.3)


def test_an_excursion_is_read_against_the_target_of_its_window():
    time, vout = waveform([(0, 3.8), (10, 3.8), (11, 3.61), (14, 3.8), (40, 3.8)])
    event = Event("restore", 10 * MICRO, 10 * MICRO)
    swing = events.excursion(time, vout, np.full_like(time, 3.8), event, 40 * MICRO)
    assert swing.dip_pct == pytest.approx(5.0)
    assert swing.peak_pct == 0.0


def event_waves(part=0, change=None):
    base, end, hold = PARTS[part]
    points = dict(base)
    if change:
        change(points)
    time = np.linspace(0, end, int(end * 2000) + 1) * MICRO
    columns = {name: pwl(time, values) for name, values in points.items()}
    held = (time >= hold[0] * MICRO) & (time <= hold[1] * MICRO) if hold else np.zeros_like(time, dtype=bool)
    clock = np.where(held, 1.8, 0.9 + 0.9 * np.sign(np.sin(2e7 * np.pi * time)))
    return (time, columns["en"], clock, columns["vin"], columns["vsense#branch"], columns["target"],
            columns["vout"], part)


def test_mode_changes_are_found_in_order_with_their_start_and_end():
    found = events.find_events(*event_waves(0))
    assert [event.kind for event in found] == ["enable", "clock", "range_down"]
    times = [event.time / MICRO for event in found]
    assert times == pytest.approx([30.05, 55.05, 70.0005], abs=1e-3)
    assert found[0].start / MICRO == pytest.approx(25.05, abs=1e-3)
    assert found[1].start / MICRO == pytest.approx(45.0, abs=1e-3)


def test_load_steps_are_found_in_both_ranges():
    found = events.find_events(*event_waves(1))
    assert [event.kind for event in found] == ["release", "restore", "range_up", "release", "restore"]
    times = [event.time / MICRO for event in found]
    assert times == pytest.approx([25.05, 40.05, 55.0005, 70.05, 85.05], abs=1e-3)


@pytest.mark.parametrize("part, ends", [(0, [45.0, 70.0005, 85.0]), (1, [40.05, 55.0005, 70.05, 85.05, 100.0])])
def test_windows_end_where_the_next_event_starts(part, ends):
    found = events.find_events(*event_waves(part))
    windows = events.event_windows(found, PARTS[part][1] * MICRO)
    assert [end / MICRO for _, end in windows] == pytest.approx(ends, abs=1e-3)


def no_reenable(points):
    points["en"] = [(0, 0.0), (5, 0.0), (5.1, 1.8), (85, 1.8)]


def no_range(points):
    points["target"] = [(0, 3.8), (85, 3.8)]


def never_settles(points):
    points["vout"] = [(0, 0.0), (85, 2.5)]


def loads_in_one_range(points):
    points["vsense#branch"] = [point for point in points["vsense#branch"] if point[0] < 55] + [(100, 50e-6)]


def no_restore(points):
    points["vsense#branch"] = [(0, 0.0), (6, 50e-6), (25, 50e-6), (25.1, 0.0), (100, 0.0)]


@pytest.mark.parametrize("part, change, message", [
    (0, no_reenable, "no enable event"),
    (0, no_range, "no range_down event"),
    (0, never_settles, "never reached 90% of target"),
    (1, loads_in_one_range, "release events in one range only"),
    (1, no_restore, "no restore event"),
])
def test_a_run_without_every_event_of_its_part_fails(part, change, message):
    with pytest.raises(MeasureError, match=message):
        events.find_events(*event_waves(part, change))


def test_a_part_that_the_bench_does_not_have_fails():
    waves = event_waves(0)[:-1]
    with pytest.raises(MeasureError, match="part 2 is none of the bench's parts"):
        events.find_events(*waves, 2)


def test_post_prints_each_mode_change(tmp_path):
    result = post("events", folder=events_run(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    # enable, clock, range down
    assert found["peak_pct"] == pytest.approx([100 * 0.2 / 3.8, 0.0, 100 * 0.05 / 3.3], rel=1e-3, abs=1e-6)
    assert len(found["recover_us"]) == 3
    assert len(found["recover_1pct_us"]) == 3
    assert found["recover_us"][0] == pytest.approx(32 + 0.086 / 0.05 - 30.05, rel=1e-3)
    assert "part 0" in result.stdout.splitlines()
    assert "enable at 30.05 us: peak 5.26% at 32.00 us" in result.stdout
    assert "vg_max_v" in found and "vmim_max_v" in found
    assert "load_excursion_pct" not in found
    assert "recover_note" not in result.stdout


def test_post_prints_the_dip_and_peak_of_each_load_step(tmp_path):
    result = post("events", folder=events_run(tmp_path, part=1))
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    dips = [100 * 0.02 / 3.3, 100 * 0.11 / 3.3, 0.0, 100 * 0.14 / 3.8]
    peaks = [100 * 0.12 / 3.3, 100 * 0.01 / 3.3, 100 * 0.15 / 3.8, 0.0]
    assert found["load_dip_pct"] == pytest.approx(dips, rel=1e-5, abs=1e-9)
    assert found["load_peak_pct"] == pytest.approx(peaks, rel=1e-5, abs=1e-9)
    assert found["load_excursion_pct"] == pytest.approx([max(pair) for pair in zip(dips, peaks)], rel=1e-5)
    # release, restore, range up, release, restore
    assert len(found["peak_pct"]) == 5
    assert found["peak_pct"][3] == pytest.approx(100 * 0.15 / 3.8, rel=1e-5)
    assert "restore at 40.05 us: dip 3.33% below target, peak 0.30% above" in result.stdout


def test_post_notes_an_event_that_never_recovers(tmp_path):
    def stuck(points):
        points["vout"] = [point for point in points["vout"] if point[0] < 74] + [(76, 3.5), (85, 3.5)]
    result = post("events", folder=events_run(tmp_path, change=stuck))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["recover_us"][-1] == pytest.approx(85 - 70.0005, rel=1e-4)
    assert "recover_note: vout was not back within 3% of target before the range_down window ended" \
        in result.stdout


def rename_column(folder, old, new):
    data = folder / "events.dat"
    lines = data.read_text().splitlines()
    names = lines[0].split()
    names[names.index(old)] = new
    data.write_text("\n".join([" ".join(names)] + lines[1:]) + "\n")


def test_post_fails_without_the_clock(tmp_path):
    folder = events_run(tmp_path)
    rename_column(folder, "clk", "clock")
    result = post("events", folder=folder)
    assert result.returncode != 0
    assert "no column clk" in result.stderr
    assert result.stdout == ""


def test_post_fails_without_the_part(tmp_path):
    folder = events_run(tmp_path, part=1)
    rename_column(folder, "part", "section")
    result = post("events", folder=folder)
    assert result.returncode != 0
    assert "no column part" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("values", [[(0, 0.5), (85, 0.5)], [(0, 0.0), (40, 0.0), (40.001, 1.0), (85, 1.0)]])
def test_post_fails_on_a_part_that_is_not_one_whole_number(tmp_path, values):
    def garble(points):
        points["part"] = values
    result = post("events", folder=events_run(tmp_path, change=garble))
    assert result.returncode != 0
    assert "node part is not one whole number through the run" in result.stderr
    assert result.stdout == ""
