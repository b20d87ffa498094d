import numpy as np
import pytest

from pixelboost import figures
from pixelboost.reading import Device, MeasureError, Waves
from synthetic import MICRO, clock_points, grid, pwl, ripple_points

WINDOW = (35e-6, 45e-6)


def uneven(*point_lists):
    return grid(*point_lists, end=60.0)


def constant(time, value):
    return np.full_like(time, value)


@pytest.mark.parametrize("low_first", [True, False])
def test_error_takes_the_sample_farthest_from_target(low_first):
    dips = [(36, 3.25), (40, 3.32)] if low_first else [(36, 3.32), (40, 3.25)]
    points = [(0, 3.3), (35.5, 3.3), (dips[0][0], dips[0][1]), (37, 3.3), (39, 3.3),
              (dips[1][0], dips[1][1]), (41, 3.3), (60, 3.3)]
    time = uneven(points)
    error = figures.worst_error_pct(time, pwl(time, points), constant(time, 3.3), WINDOW)
    assert error == pytest.approx(100 * (3.25 - 3.3) / 3.3, rel=1e-9)


def test_error_is_signed_and_ignores_samples_outside_the_window():
    points = [(0, 3.8), (34.8, 3.8), (34.9, 5.0), (34.95, 3.8), (38, 3.8), (39, 3.85),
              (40, 3.8), (45.05, 3.8), (45.1, 2.0), (45.2, 3.8), (60, 3.8)]
    time = uneven(points)
    error = figures.worst_error_pct(time, pwl(time, points), constant(time, 3.8), WINDOW)
    assert error == pytest.approx(100 * 0.05 / 3.8, rel=1e-9)


def test_error_at_a_window_edge_is_interpolated():
    points = [(0, 3.3), (30, 3.3), (50, 3.1), (60, 3.1)]
    time = np.array([0, 30, 34, 36, 44, 46, 50, 60]) * MICRO
    error = figures.worst_error_pct(time, pwl(time, points), constant(time, 3.3), WINDOW)
    assert error == pytest.approx(100 * (3.3 - 0.15 - 3.3) / 3.3, rel=1e-9)


def test_target_must_be_constant():
    time = uneven([(0, 0)])
    with pytest.raises(MeasureError, match="target is not a constant"):
        figures.worst_error_pct(time, constant(time, 3.3), pwl(time, [(0, 3.3), (60, 3.4)]),
                                WINDOW)


def test_mean_output_is_weighted_by_time():
    points = [(0, 3.0), (35, 3.0), (40, 3.0), (40.001, 3.6), (45, 3.6), (60, 3.6)]
    time = uneven(points, [(40.0 + step * 0.0001, 0) for step in range(10)])
    assert figures.mean_volts(time, pwl(time, points), WINDOW) == pytest.approx(3.3, rel=1e-4)


def clock_edges(time):
    return figures.whole_periods(time, pwl(time, clock_points(60.0)), constant(time, 1.8), WINDOW)


def test_whole_periods_run_between_rising_edges_at_half_of_vin():
    time = uneven(clock_points(60.0))
    clock = pwl(time, clock_points(60.0, high=1.62))
    edges = figures.whole_periods(time, clock, constant(time, 1.62), WINDOW)
    assert len(edges) == 100
    assert edges[0] == pytest.approx(35.03e-6, abs=1e-12)
    assert edges[-1] == pytest.approx(44.93e-6, abs=1e-12)


def test_whole_periods_need_two_periods():
    time = uneven(clock_points(60.0))
    clock = pwl(time, clock_points(60.0))
    with pytest.raises(MeasureError, match="fewer than two whole clock periods"):
        figures.whole_periods(time, clock, constant(time, 1.8), (35e-6, 35.15e-6))
    with pytest.raises(MeasureError, match="fewer than two whole clock periods"):
        figures.whole_periods(time, constant(time, 1.8), constant(time, 1.8), WINDOW)


def test_ripple_is_the_peak_to_peak_over_whole_periods():
    ripple = ripple_points(amplitude=1e-3)
    time = uneven(ripple, clock_points(60.0))
    vout = 3.78 + pwl(time, [(0, 0.0), (35, 0.0), *ripple, (45, 0.0), (45.2, 0.02), (60, 0.02)])
    assert figures.ripple_mv(time, vout, clock_edges(time)) == pytest.approx(2.0, rel=1e-3)


def test_ripple_keeps_a_settling_tail():
    time = uneven(clock_points(60.0))
    vout = 3.3 + 5e-3 * np.exp(-(time - 35e-6) / 4e-6)
    expected = 5 * (np.exp(-0.03 / 4) - np.exp(-9.93 / 4))
    assert figures.ripple_mv(time, vout, clock_edges(time)) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_compares_the_first_and_last_periods(sign):
    ripple = ripple_points(amplitude=1e-3)
    time = uneven(ripple, clock_points(60.0))
    vout = 3.3 + sign * 0.5e-3 * (time / MICRO - 35) + pwl(time, [(0, 0.0), *ripple, (60, 0.0)])
    assert figures.drift_mv(time, vout, clock_edges(time)) == pytest.approx(0.5 * 9.8, rel=1e-3)


def test_drift_of_a_steady_ripple_is_zero():
    ripple = ripple_points(amplitude=2e-3)
    time = uneven(ripple, clock_points(60.0))
    vout = 3.3 + pwl(time, [(0, 0.0), *ripple, (60, 0.0)])
    assert figures.drift_mv(time, vout, clock_edges(time)) == pytest.approx(0.0, abs=1e-3)


def test_efficiency_with_uneven_steps_and_supply_sign():
    points = [(0, -200e-6), (37, -200e-6), (37.001, -100e-6), (60, -100e-6)]
    time = uneven(points)
    efficiency = figures.efficiency_pct(
        time, constant(time, 3.3), constant(time, 50e-6), constant(time, 1.8),
        pwl(time, points), WINDOW)
    mean_in = 1.8 * (200e-6 * 2 + 150e-6 * 0.001 + 100e-6 * 7.999) / 10
    assert efficiency == pytest.approx(100 * 3.3 * 50e-6 / mean_in, rel=1e-9)


def test_efficiency_needs_power_drawn_from_the_supply():
    time = uneven([(0, 0)])
    with pytest.raises(MeasureError, match="input power .* not positive"):
        figures.efficiency_pct(time, constant(time, 3.3), constant(time, 50e-6),
                               constant(time, 1.8), constant(time, 100e-6), WINDOW)


def test_no_load_input_power_in_milliwatts():
    points = [(0, -300e-6), (56, -300e-6), (56.001, -100e-6), (60, -100e-6)]
    time = uneven(points, [(55.5, 0), (55.6, 0)])
    power = figures.input_power_mw(time, constant(time, 1.8), pwl(time, points), (55e-6, 60e-6))
    expected = 1.8 * (300e-6 * 1 + 200e-6 * 0.001 + 100e-6 * 3.999) / 5
    assert power == pytest.approx(1e3 * expected, rel=1e-9)


@pytest.mark.parametrize("span, message", [
    ((35e-6, 65e-6), "the run covers 0 to 60 us, not the whole window 35 to 65 us"),
    ((35e-6, 35.0001e-6), "holds fewer than two samples"),
])
def test_empty_windows_fail(span, message):
    time = np.linspace(0, 60e-6, 61)
    with pytest.raises(MeasureError, match=message):
        figures.ripple_mv(time, constant(time, 3.3), span)


def test_a_run_ending_within_the_digits_of_wrdata_covers_the_window():
    time = np.append(np.linspace(0, 59e-6, 60), 5.99999999e-05)
    assert figures.input_power_mw(time, constant(time, 1.8), constant(time, -1e-4),
                                  (55e-6, 60e-6)) == pytest.approx(0.18)
    with pytest.raises(MeasureError, match="not the whole window"):
        figures.input_power_mw(time[:-1], constant(time[:-1], 1.8), constant(time[:-1], -1e-4),
                               (55e-6, 60e-6))


def startup_case(en_points, vout_points, vin_level=1.8, target=3.8):
    vin_points = [(0, 0.0), (2, vin_level), (60, vin_level)]
    time = uneven(en_points, vout_points, vin_points)
    return figures.startup_us(time, pwl(time, en_points), pwl(time, vin_points),
                              pwl(time, vout_points), constant(time, target))


def test_startup_from_enable_to_ninety_percent():
    t90, reached = startup_case([(0, 0), (5, 0), (5.1, 1.8), (60, 1.8)],
                                [(0, 0), (5, 0), (25, 3.8), (60, 3.8)])
    assert reached
    assert t90 == pytest.approx(23 - 5.05, rel=1e-9)


def test_startup_counts_the_rising_edge_of_enable_at_half_of_vin():
    en = [(0, 0), (2, 1.62), (3, 1.62), (3.1, 0), (5, 0), (6, 1.62), (60, 1.62)]
    t90, _ = startup_case(en, [(0, 0), (5, 0), (25, 3.8), (60, 3.8)], vin_level=1.62)
    assert t90 == pytest.approx(23 - 5.5, rel=1e-9)


def test_startup_takes_the_first_crossing_of_vout():
    vout = [(0, 0), (5, 0), (15, 3.6), (17, 3.0), (30, 3.8), (60, 3.8)]
    t90, _ = startup_case([(0, 0), (5, 0), (5.1, 1.8), (60, 1.8)], vout)
    assert t90 == pytest.approx(5 + 10 * 3.42 / 3.6 - 5.05, rel=1e-9)


def test_startup_never_reached_gives_the_rest_of_the_run():
    t90, reached = startup_case([(0, 0), (5, 0), (5.1, 1.8), (60, 1.8)],
                                [(0, 0), (5, 0), (25, 3.4), (60, 3.41)])
    assert not reached
    assert t90 == pytest.approx(60 - 5.05, rel=1e-9)


def test_startup_without_enable_fails():
    with pytest.raises(MeasureError, match="EN never rises"):
        startup_case([(0, 0), (60, 0.5)], [(0, 0), (60, 3.8)])


def stress_waves(columns):
    time = np.linspace(0, 10e-6, 11)
    names = ["time", *columns]
    data = np.column_stack([time, *(np.asarray(values, float) for values in columns.values())])
    return Waves(names, data, "test")


def spike(index, value, base=0.0):
    values = np.full(11, base)
    values[index] = value
    return values


@pytest.mark.parametrize("pair, position", [("gate-source", 2), ("gate-drain", 0),
                                            ("gate-body", 3)])
@pytest.mark.parametrize("worst_first", [True, False])
def test_gate_stress_names_device_pair_and_time(pair, position, worst_first):
    columns = {"g1": spike(3, 2.0), "g2": spike(7, -4.0)}
    for terminal in range(4):
        columns[f"t1_{terminal}"] = np.zeros(11)
        columns[f"t2_{terminal}"] = spike(7, 1.5) if terminal == position else spike(7, -1.0)
    first = Device("xa.xm1", ("t1_0", "g1", "t1_2", "t1_3"))
    second = Device("xb.xm2", ("t2_0", "g2", "t2_2", "t2_3"))
    devices = [second, first] if worst_first else [first, second]
    stress = figures.gate_stress(stress_waves(columns), devices)
    assert (stress.volts, stress.device, stress.pair) == (5.5, "xb.xm2", pair)
    assert stress.time == pytest.approx(7e-6)


def test_gate_stress_uses_ground_and_many_devices():
    count = 150
    columns = {f"g{index}": spike(index % 11, 1.0 + index / 1000) for index in range(count)}
    devices = [Device(f"xm{index}", ("0", f"g{index}", "0", "gnd"))
               for index in range(count)]
    stress = figures.gate_stress(stress_waves(columns), devices)
    assert (stress.device, stress.pair) == ("xm149", "gate-source")
    assert stress.volts == pytest.approx(1.149)
    assert stress.time == pytest.approx((149 % 11) * 1e-6)


@pytest.mark.parametrize("reverse", [True, False])
def test_mim_stress_takes_either_polarity(reverse):
    columns = {"a": spike(2, 4.0), "b": spike(8, 4.5)}
    first = Device("xc1", ("a", "0"))
    second = Device("xc2", ("0", "b"))
    devices = [second, first] if reverse else [first, second]
    stress = figures.mim_stress(stress_waves(columns), devices)
    assert (stress.volts, stress.device) == (4.5, "xc2")
    assert stress.time == pytest.approx(8e-6)


def test_stress_needs_devices():
    waves = stress_waves({"a": np.zeros(11)})
    with pytest.raises(MeasureError, match="no MOS"):
        figures.gate_stress(waves, [])
    with pytest.raises(MeasureError, match="no MIM"):
        figures.mim_stress(waves, [])


def test_startup_ignores_enable_while_the_supply_is_still_off():
    # EN crosses VIN/2 at a few zeptovolts while the supply is still off
    vin_points = [(0, 0), (0.001, 0), (2, 1.8), (60, 1.8)]
    en_points = [(0, -1e-20), (0.0005, 1e-20), (5, 1e-20), (5.1, 1.8), (60, 1.8)]
    time = uneven(vin_points, en_points)
    vin = pwl(time, vin_points)
    en = pwl(time, en_points)
    vout = pwl(time, [(0, 0), (5, 0), (25, 3.8), (60, 3.8)])
    t90, _ = figures.startup_us(time, en, vin, vout, constant(time, 3.8))
    assert t90 == pytest.approx(23 - 5.05, rel=1e-9)
