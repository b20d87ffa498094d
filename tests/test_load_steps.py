import numpy as np
import pytest

from pixelboost import load_steps, model_bench
from pixelboost.reading import MeasureError, Waves
from synthetic import MICRO, grid, pwl

# a regulator run with known currents: divider 2.5 uA at 3.3 V, quiescent 8 uA, and a bleeder of
# 50 uA that reaches zero at a pass current of 25 uA, so the pass current is 17.5 uA at no load
DIVIDER_OHM = 1.32e6
QUIESCENT_A = 8e-6
BLEED_A = 50e-6
BLEED_OFF_A = 25e-6
FULL_A = 52.5e-6
NONE_A = 17.5e-6
LIGHT_A = (8e-6 + 2.5e-6 + BLEED_A) / (1 + BLEED_A / BLEED_OFF_A)
DROPOUT_VOUT = 3.25
DROPOUT_PASS_A = 50e-6 + DROPOUT_VOUT / DIVIDER_OHM
# the pass current falls at 40 uA/us after the release, and rises at 20 uA/us to 30 uA and then
# at 90 uA/us after the step up
FALL_A_PER_US = 40e-6
RISE_SLOW_A_PER_US = 20e-6
RISE_TURN_A = 30e-6
RISE_FAST_A_PER_US = 90e-6


def microseconds(seconds):
    return seconds / MICRO


def regulator_points():
    release = microseconds(model_bench.REGULATOR_RELEASE_S)
    step = microseconds(model_bench.REGULATOR_STEP_S)
    light = microseconds(model_bench.REGULATOR_LIGHT_S)
    dropout = microseconds(model_bench.REGULATOR_DROPOUT_S)
    end = microseconds(model_bench.REGULATOR_WINDOWS["dropout"][1])
    fallen = release + (FULL_A - NONE_A) / FALL_A_PER_US
    turn = step + (RISE_TURN_A - NONE_A) / RISE_SLOW_A_PER_US
    risen = turn + (FULL_A - RISE_TURN_A) / RISE_FAST_A_PER_US
    bleed_light = BLEED_A * (1 - LIGHT_A / BLEED_OFF_A)
    drawn = {"full": QUIESCENT_A + FULL_A, "none": QUIESCENT_A + NONE_A,
             "light": QUIESCENT_A + 8e-6 + 2.5e-6 + bleed_light, "dropout": QUIESCENT_A + DROPOUT_PASS_A}
    return {
        "vout": [(0, 0.0), (3, 0.0), (9.6, 3.3), (dropout, 3.3), (dropout + 2, DROPOUT_VOUT), (end, DROPOUT_VOUT)],
        "vpf": [(0, 0.0), (3, 5.0), (dropout, 5.0), (dropout + 2, DROPOUT_VOUT + 0.06), (end, DROPOUT_VOUT + 0.06)],
        "vsense#branch": [(0, 50e-6), (release, 50e-6), (release + 0.1, 0.0), (step, 0.0), (step + 0.1, 50e-6),
                          (light, 50e-6), (light + 0.1, 8e-6), (dropout, 8e-6), (dropout + 0.1, 50e-6),
                          (end, 50e-6)],
        "vpass#branch": [(0, 0.0), (3, 0.0), (12, FULL_A), (release, FULL_A), (fallen, NONE_A), (step, NONE_A),
                         (turn, RISE_TURN_A), (risen, FULL_A), (light, FULL_A), (light + 1, LIGHT_A),
                         (dropout, LIGHT_A), (dropout + 1, DROPOUT_PASS_A), (end, DROPOUT_PASS_A)],
        "vpump#branch": [(0, 0.0), (3, -drawn["full"]), (release, -drawn["full"]), (release + 2, -drawn["none"]),
                         (step, -drawn["none"]), (step + 2, -drawn["full"]), (light, -drawn["full"]),
                         (light + 2, -drawn["light"]), (dropout, -drawn["light"]), (dropout + 2, -drawn["dropout"]),
                         (end, -drawn["dropout"])],
    }


def regulator_waves(change=None):
    points = regulator_points()
    end = microseconds(model_bench.REGULATOR_WINDOWS["dropout"][1])
    time = grid(*points.values(), end=end, dense=(45.0, 47.0), count=20000)
    columns = {name: pwl(time, values) for name, values in points.items()}
    if change:
        change(time, columns)
    return Waves(["time", *columns], np.column_stack([time, *columns.values()]), "synthetic regulator run")


def slow_then_fast_rate():
    # the shortfall falls from 35 uA to 22.5 uA over 0.625 us, then to zero over 0.25 us
    change = FULL_A - NONE_A
    slow_us = (RISE_TURN_A - NONE_A) / RISE_SLOW_A_PER_US
    fast_us = (FULL_A - RISE_TURN_A) / RISE_FAST_A_PER_US
    charge = slow_us * MICRO * (change + FULL_A - RISE_TURN_A) / 2 + fast_us * MICRO * (FULL_A - RISE_TURN_A) / 2
    return change * change / (2 * charge), (slow_us + fast_us) * MICRO


def test_regulator_run_gives_each_slew_from_its_own_step():
    figures = model_bench.regulator_figures(regulator_waves(), DIVIDER_OHM)
    rise_rate, rise_s = slow_then_fast_rate()
    assert rise_rate == pytest.approx(29.4737, rel=1e-4)
    assert figures["pass_rise"].rate_a_per_s == pytest.approx(rise_rate, rel=1e-3)
    assert figures["pass_rise"].reach_s == pytest.approx(rise_s, rel=1e-3)
    assert figures["pass_fall"].rate_a_per_s == pytest.approx(FALL_A_PER_US / MICRO, rel=1e-3)
    assert figures["pass_fall"].reach_s == pytest.approx((FULL_A - NONE_A) / FALL_A_PER_US * MICRO, rel=1e-3)
    assert figures["quiescent_a"] == pytest.approx(QUIESCENT_A, rel=1e-3)
    assert figures["bleed_a"] == pytest.approx(BLEED_A, rel=1e-3)
    assert figures["bleed_off_a"] == pytest.approx(BLEED_OFF_A, rel=1e-3)
    assert figures["dropout_ohm"] == pytest.approx(0.06 / DROPOUT_PASS_A, rel=1e-3)


def test_regulator_run_without_its_pass_current_fails():
    waves = regulator_waves()
    waves = Waves([name for name in waves.names if name != "vpass#branch"],
                  waves.data[:, [index for index, name in enumerate(waves.names) if name != "vpass#branch"]],
                  waves.source)
    with pytest.raises(MeasureError, match="vpass#branch"):
        model_bench.regulator_figures(waves, DIVIDER_OHM)


def test_pass_current_that_never_rises_after_the_step_fails():
    def stuck(time, columns):
        after = time > model_bench.REGULATOR_STEP_S
        columns["vpass#branch"][after & (time <= model_bench.REGULATOR_LIGHT_S)] = NONE_A

    with pytest.raises(MeasureError, match="step up"):
        model_bench.regulator_figures(regulator_waves(stuck), DIVIDER_OHM)


def ramp(start_a, end_a, rate_a_per_us, begin_us=1.0, end_us=4.0):
    reach = begin_us + abs(end_a - start_a) / rate_a_per_us
    time = grid([(begin_us, 0), (reach, 0)], end=end_us, dense=(begin_us, reach), count=3000)
    return time, pwl(time, [(0, start_a), (begin_us, start_a), (reach, end_a), (end_us, end_a)])


@pytest.mark.parametrize("start_a, end_a, rate", [(10e-6, 50e-6, 30e-6), (50e-6, 10e-6, 45e-6),
                                                  (10e-6, 50e-6, 45e-6), (50e-6, 10e-6, 30e-6)])
def test_linear_ramp_gives_back_its_slope(start_a, end_a, rate):
    time, current = ramp(start_a, end_a, rate)
    slew = load_steps.equivalent_slew(time, current, (1e-6, 4e-6), start_a, end_a)
    assert slew.rate_a_per_s == pytest.approx(rate / MICRO, rel=1e-3)
    assert slew.reach_s == pytest.approx(abs(end_a - start_a) / rate * MICRO, rel=1e-3)


def test_overshoot_after_the_level_is_reached_does_not_count():
    time, current = ramp(10e-6, 50e-6, 40e-6)
    current = current + pwl(time, [(0, 0), (2.0, 0), (2.5, 20e-6), (3.0, 0), (4.0, 0)])
    slew = load_steps.equivalent_slew(time, current, (1e-6, 4e-6), 10e-6, 50e-6)
    assert slew.rate_a_per_s == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("before, after, message", [
    (10e-6, 10e-6, "equal"),
    (10e-6, 80e-6, "never reached"),
    (50e-6, 10e-6, "already stood"),
])
def test_slew_without_a_proper_step_fails(before, after, message):
    time, current = ramp(10e-6, 50e-6, 40e-6)
    with pytest.raises(MeasureError, match=message):
        load_steps.equivalent_slew(time, current, (1e-6, 4e-6), before, after)


def test_slew_of_a_garbled_record_fails():
    time, current = ramp(10e-6, 50e-6, 40e-6)
    with pytest.raises(MeasureError, match="shape"):
        load_steps.equivalent_slew(time, current[:-1], (1e-6, 4e-6), 10e-6, 50e-6)
    with pytest.raises(MeasureError, match="cover"):
        load_steps.equivalent_slew(time, current, (1e-6, 5e-6), 10e-6, 50e-6)
    with pytest.raises(MeasureError, match="not numbers"):
        load_steps.equivalent_slew(time, current, (1e-6, 4e-6), 10e-6, np.nan)
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        load_steps.equivalent_slew(time, current, (1e-6, 4e-6), 10e-6, 50e-6)


STEP_US = 25.0


def stepped_vout(dips, end_us=35.0):
    # a settled 3.8 V with a ripple of ten whole periods before the step, then dips of (depth, at_us, width_us)
    ripple = [(STEP_US - 1 + index * 0.025, (0.0, 0.5e-3, 0.0, -0.5e-3)[index % 4]) for index in range(41)]
    points = [(0, 0.0), *ripple]
    for depth, at_us, width_us in dips:
        points += [(at_us - width_us, 0.0), (at_us, -depth), (at_us + width_us, 0.0)]
    points.append((end_us, 0.0))
    time = grid(points, end=end_us, dense=(STEP_US - 1, STEP_US + 2), count=4000)
    return time, 3.8 + pwl(time, points)


@pytest.mark.parametrize("dips, depth, at_us", [
    ([(0.130, 26.1, 1.0), (0.090, 28.5, 1.0)], 0.130, 1.1),
    ([(0.090, 26.1, 1.0), (0.130, 28.5, 1.0)], 0.130, 3.5),
])
def test_dip_is_the_lowest_point_below_the_settled_level(dips, depth, at_us):
    time, vout = stepped_vout(dips)
    dip = load_steps.dip_below(time, vout, STEP_US * MICRO, ((STEP_US - 1) * MICRO, STEP_US * MICRO), 30 * MICRO)
    assert dip.level_v == pytest.approx(3.8, abs=2e-6)
    assert dip.depth_v == pytest.approx(depth, abs=2e-6)
    assert dip.at_s == pytest.approx(at_us * MICRO, abs=1e-9)


def test_dip_still_falling_at_the_end_of_its_search_fails():
    time, vout = stepped_vout([(0.130, 30.0, 4.0)])
    with pytest.raises(MeasureError, match="still falling"):
        load_steps.dip_below(time, vout, STEP_US * MICRO, ((STEP_US - 1) * MICRO, STEP_US * MICRO), 30 * MICRO)


def test_rise_instead_of_a_dip_fails():
    time, vout = stepped_vout([(-0.130, 26.0, 1.0)])
    with pytest.raises(MeasureError, match="never fell"):
        load_steps.dip_below(time, vout, STEP_US * MICRO, ((STEP_US - 1) * MICRO, STEP_US * MICRO), 30 * MICRO)


def test_dip_of_a_short_or_garbled_record_fails():
    time, vout = stepped_vout([(0.130, 26.1, 1.0)])
    settled = ((STEP_US - 1) * MICRO, STEP_US * MICRO)
    with pytest.raises(MeasureError, match="cover"):
        load_steps.dip_below(time, vout, STEP_US * MICRO, settled, 40 * MICRO)
    with pytest.raises(MeasureError, match="must end by the step"):
        load_steps.dip_below(time, vout, STEP_US * MICRO, (24e-6, 26e-6), 30 * MICRO)
    vout[np.searchsorted(time, 26.0 * MICRO)] = np.inf
    with pytest.raises(MeasureError, match="not a number"):
        load_steps.dip_below(time, vout, STEP_US * MICRO, settled, 30 * MICRO)
