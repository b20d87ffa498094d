import subprocess
import sys

import numpy as np
import pytest

from pixelboost import pumpfit
from pixelboost.reading import MeasureError

LOADS = np.array([0, 10, 20, 30, 40, 60]) * 1e-6


def test_line_gives_back_vo_and_rs():
    line = pumpfit.fit_line(LOADS, 5.3 - 4000 * LOADS)
    assert line.vo_v == pytest.approx(5.3, rel=1e-9)
    assert line.rs_ohm == pytest.approx(4000, rel=1e-9)
    assert line.residual_mv == pytest.approx(0, abs=1e-9)


def test_order_of_the_loads_does_not_matter():
    order = [3, 0, 5, 1, 4, 2]
    line = pumpfit.fit_line(LOADS[order], (4.8 - 5500 * LOADS)[order])
    assert (line.vo_v, line.rs_ohm) == (pytest.approx(4.8, rel=1e-9), pytest.approx(5500, rel=1e-9))


def test_residual_is_the_rms_of_the_scatter():
    scatter = np.array([1, -1, 1, -1, 1, -1]) * 1e-3
    volts = 5.0 - 3000 * LOADS + scatter
    line = pumpfit.fit_line(LOADS, volts)
    expected = volts - (line.vo_v - line.rs_ohm * LOADS)
    assert line.residual_mv == pytest.approx(1e3 * np.sqrt(np.mean(expected ** 2)), rel=1e-9)
    assert 0.5 < line.residual_mv < 1.0


def test_two_loads_are_enough():
    line = pumpfit.fit_line([0, 50e-6], [5.0, 4.75])
    assert line.rs_ohm == pytest.approx(5000, rel=1e-9)


@pytest.mark.parametrize("loads, volts", [([20e-6], [5.0]), ([], []), ([20e-6, 20e-6], [5.0, 4.9])])
def test_fewer_than_two_loads_stop(loads, volts):
    with pytest.raises(MeasureError, match="two loads"):
        pumpfit.fit_line(loads, volts)


@pytest.mark.parametrize("volts", [[5.0, 4.96, 4.97, 4.88], [4.8, 4.9, 5.0, 5.1], [5.0, 5.0, 4.9, 4.8]])
def test_a_curve_that_does_not_fall_stops(volts):
    with pytest.raises(MeasureError, match="does not fall"):
        pumpfit.fit_line([0, 10e-6, 20e-6, 30e-6], volts)


def test_a_value_that_is_not_a_number_stops():
    with pytest.raises(MeasureError, match="finite"):
        pumpfit.fit_line([0, 10e-6, 20e-6], [5.0, float("nan"), 4.9])


def test_effective_cs_follows_the_formula():
    # Rs = N / (2 f (C + Cs)) with N = 2 and f = 10 MHz
    assert pumpfit.effective_cs_f(4000, 22e-12) == pytest.approx(2 / (2 * 10e6 * 4000) - 22e-12, rel=1e-9)
    assert pumpfit.effective_cs_f(1 / (10e6 * 25e-12), 22e-12) == pytest.approx(3e-12, rel=1e-6)


def test_stage_capacitance_is_the_harmonic_mean():
    assert pumpfit.stage_capacitance_f([22e-12] * 4) == pytest.approx(22e-12, rel=1e-12)
    unequal = pumpfit.stage_capacitance_f([22e-12, 22e-12, 2e-12, 2e-12])
    assert unequal == pytest.approx(4 / (2 / 22e-12 + 2 / 2e-12), rel=1e-12)
    with pytest.raises(MeasureError):
        pumpfit.stage_capacitance_f([22e-12, 0.0])


@pytest.mark.parametrize("short, long", [("ss", "ss_cold"), ("tt", "tt"), ("ff", "ff_hot")])
def test_corners_map_to_the_configuration(short, long):
    assert pumpfit.corner_name(short) == long


@pytest.mark.parametrize("short", ["", "nokit_corner", "ss_cold", "TT"])
def test_unknown_or_missing_corner_stops(short):
    with pytest.raises(MeasureError, match="corner"):
        pumpfit.corner_name(short)


@pytest.mark.parametrize("word", ["nokit_corner", ""])
def test_command_refuses_a_bad_corner(word):
    done = subprocess.run([sys.executable, "-m", "pixelboost.pumpfit", "corner", word],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "corner" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("pole_ratio", [2.0, 6.0])
def test_second_pole_gives_back_the_phase_at_crossover(pole_ratio):
    crossover = 40e3
    phase = -90 - np.degrees(np.arctan(1 / pole_ratio))
    assert pumpfit.second_pole_hz(crossover, phase) == pytest.approx(pole_ratio * crossover, rel=1e-9)


def test_second_pole_of_a_margin_over_90_degrees_is_far_out():
    assert pumpfit.second_pole_hz(40e3, -85.0) == pytest.approx(4e6)


@pytest.mark.parametrize("crossover, phase", [(0.0, -100.0), (40e3, -190.0), (40e3, 10.0)])
def test_a_loop_without_crossover_or_margin_stops(crossover, phase):
    with pytest.raises(MeasureError):
        pumpfit.second_pole_hz(crossover, phase)


def test_a_curve_that_does_not_fall_gets_its_line_when_asked():
    volts = [5.0, 4.96, 4.97, 4.88]
    assert not pumpfit.falls([0, 10e-6, 20e-6, 30e-6], volts)
    line = pumpfit.fit_line([0, 10e-6, 20e-6, 30e-6], volts, require_falling=False)
    assert line.rs_ohm > 0


def test_a_rising_line_stops_even_when_not_checked_point_by_point():
    with pytest.raises(MeasureError, match="rises"):
        pumpfit.fit_line([0, 10e-6, 20e-6], [4.8, 4.9, 5.0], require_falling=False)
