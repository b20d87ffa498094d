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


def output_conductance(frequency, low_s=0.5e-3, high_s=0.8e-3, corner_hz=200e3):
    # flat at low_s below corner_hz and rising to high_s above it, as the damping zero makes it
    ratio = (np.asarray(frequency) / corner_hz) ** 2
    return low_s + (high_s - low_s) * ratio / (1 + ratio)


SWEEP_HZ = np.logspace(3, 7, 161)


@pytest.mark.parametrize("at_hz", [44.5e3, 300e3])
def test_conductance_is_read_at_the_crossover(at_hz):
    value = pumpfit.conductance_at(SWEEP_HZ, output_conductance(SWEEP_HZ), at_hz)
    assert value == pytest.approx(output_conductance(at_hz), rel=1e-3)


def test_conductance_between_sweep_points_lies_on_a_logarithmic_axis():
    frequency = np.array([10e3, 100e3])
    assert pumpfit.conductance_at(frequency, [1e-3, 2e-3], 10 ** 4.5) == pytest.approx(1.5e-3, rel=1e-9)


@pytest.mark.parametrize("frequency, conductance, at_hz, message", [
    (SWEEP_HZ, output_conductance(SWEEP_HZ), 20e6, "does not hold"),
    (SWEEP_HZ, output_conductance(SWEEP_HZ), 500.0, "does not hold"),
    (SWEEP_HZ, -output_conductance(SWEEP_HZ), 44.5e3, "not positive"),
    (SWEEP_HZ[::-1], output_conductance(SWEEP_HZ), 44.5e3, "rising"),
    (SWEEP_HZ, output_conductance(SWEEP_HZ)[:-1], 44.5e3, "differ in number"),
    (SWEEP_HZ, np.where(SWEEP_HZ > 40e3, np.nan, 1e-3), 44.5e3, "not a finite"),
    (SWEEP_HZ, output_conductance(SWEEP_HZ), np.nan, "not a finite"),
])
def test_conductance_without_a_proper_sweep_stops(frequency, conductance, at_hz, message):
    with pytest.raises(MeasureError, match=message):
        pumpfit.conductance_at(frequency, conductance, at_hz)


def test_a_curve_that_does_not_fall_gets_its_line_when_asked():
    volts = [5.0, 4.96, 4.97, 4.88]
    assert not pumpfit.falls([0, 10e-6, 20e-6, 30e-6], volts)
    line = pumpfit.fit_line([0, 10e-6, 20e-6, 30e-6], volts, require_falling=False)
    assert line.rs_ohm > 0


def test_a_rising_line_stops_even_when_not_checked_point_by_point():
    with pytest.raises(MeasureError, match="rises"):
        pumpfit.fit_line([0, 10e-6, 20e-6], [4.8, 4.9, 5.0], require_falling=False)
