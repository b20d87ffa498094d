from pathlib import Path

import numpy as np
import pytest

from pixelboost import load_steps, model_bench, modelsim, params, pumpfit
from pixelboost.reading import MeasureError

CASES = Path(__file__).parent / "cases" / "model"
KNOWN = CASES / "known.params"
# loads above the bleeder's range, each held 25 us after a start-up of 40 us, and read over its last 10 us
LOADS_A = (20e-6, 35e-6, 50e-6)
START_S = 41e-6
HOLD_S = 25e-6
PERIODS = 100


def held_loads(range_select):
    steps = [modelsim.Step(0.0, 0.0, range_select, 0), modelsim.Step(1e-6, LOADS_A[0], range_select, 1)]
    steps += [modelsim.Step(START_S + index * HOLD_S, load, range_select, 1) for index, load in enumerate(LOADS_A[1:])]
    return steps


@pytest.mark.parametrize("range_select", [0, 1])
def test_model_gives_back_vo_and_rs(tmp_path, range_select):
    known = params.read(KNOWN)
    stop = START_S + (len(LOADS_A) - 1) * HOLD_S
    samples = modelsim.run(KNOWN, held_loads(range_select), stop, 1e-9, tmp_path)

    # the pump carries the load, the divider and the regulator's own current
    pump_a, vpump = [], []
    for index, load in enumerate(LOADS_A):
        start = START_S + index * HOLD_S - PERIODS * modelsim.CLOCK_PERIOD_S
        vout = modelsim.period_mean(samples, "vout_v", start, PERIODS)
        pump_a.append(load + known["quiescent_a"] + vout / known["divider_ohm"])
        vpump.append(modelsim.period_mean(samples, "vpump_v", start, PERIODS))
    line = pumpfit.fit_line(pump_a, vpump)
    assert line.vo_v == pytest.approx(known["vo_v"], rel=0.005)
    assert line.rs_ohm == pytest.approx(known["rs_ohm"], rel=0.005)

    # the regulator holds its target in either range
    target = known["reference_v"] / known["ratio_high" if range_select else "ratio_low"]
    assert vout == pytest.approx(target, rel=0.001)


def test_ripple_lies_at_twice_the_clock(tmp_path):
    steps = [modelsim.Step(0.0, 0.0, 0, 0), modelsim.Step(1e-6, 50e-6, 0, 1)]
    samples = modelsim.run(KNOWN, steps, 41e-6, 1e-9, tmp_path)
    inside = samples["time_s"] > 41e-6 - 10e-6 - 1e-13
    vpump = samples["vpump_v"][inside][:10000]
    spectrum = np.abs(np.fft.rfft(vpump - vpump.mean()))
    frequency = np.fft.rfftfreq(vpump.size, 1e-9)
    assert frequency[np.argmax(spectrum)] == pytest.approx(20e6, rel=1e-6)


def test_missing_parameter_stops(tmp_path):
    broken = tmp_path / "broken.params"
    broken.write_text("".join(line + "\n" for line in KNOWN.read_text().splitlines() if not line.startswith("rs_ohm")))
    with pytest.raises(MeasureError, match="rs_ohm"):
        modelsim.run(broken, held_loads(0), 2e-6, 1e-9, tmp_path / "run")


def test_missing_parameter_file_stops(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        modelsim.run(tmp_path / "absent.params", held_loads(0), 2e-6, 1e-9, tmp_path / "run")


def test_a_record_with_other_columns_stops(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text("time_s,vpump_v\n0,1\n1e-9,1\n")
    with pytest.raises(MeasureError, match="columns"):
        modelsim.read_samples(path)


def test_a_run_without_its_logic_counts_as_failed():
    from pixelboost.model_bench import run_errors

    log = """Override trtol to 7 for xspice 'A' devices
Instance: a.xtop.xctrl.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.
/tmp/run/pb_ctrl_logic.vvp: Unable to open input file.
No. of Data Rows : 30365
"""
    assert len(run_errors(log)) == 2
    assert run_errors("Override trtol to 7 for xspice 'A' devices\nNo. of Data Rows : 30365\n") == []
    assert run_errors("Error: no such vector vpump\n") == ["Error: no such vector vpump"]


def slewed_steps(tmp_path, rise, fall):
    # a step from no load to 50 uA at 40 us and its release at 60 us, 3.3 V range
    path = tmp_path / f"slews_{rise:g}_{fall:g}.params"
    lines = [line for line in KNOWN.read_text().splitlines() if not line.startswith(("pass_rise", "pass_fall"))]
    path.write_text("\n".join(lines + [f"pass_rise_a_per_s {rise:g}", f"pass_fall_a_per_s {fall:g}"]) + "\n")
    steps = [modelsim.Step(0.0, 0.0, 0, 0), modelsim.Step(1e-6, 0.0, 0, 1)]
    steps += modelsim.ramp(40e-6, 100e-9, 0.0, 50e-6, 0) + modelsim.ramp(60e-6, 100e-9, 50e-6, 0.0, 0)
    samples = modelsim.run(path, steps, 66e-6, 1e-9, tmp_path / path.stem)
    time, vout = samples["time_s"], samples["vout_v"]
    dip = load_steps.dip_below(time, vout, 40e-6, (39e-6, 40e-6), 45e-6)
    # the peak after the release is the dip of the inverted record
    peak = load_steps.dip_below(time, -vout, 60e-6, (59e-6, 60e-6), 65e-6)
    return dip.depth_v, peak.depth_v


def test_each_slew_acts_on_its_own_direction(tmp_path):
    slow_rise = slewed_steps(tmp_path, 15, 60)
    slow_fall = slewed_steps(tmp_path, 60, 15)
    # a slower rise deepens the dip after the step up, and a slower fall raises the peak after the release
    assert slow_rise[0] > 2 * slow_fall[0]
    assert slow_fall[1] > 2 * slow_rise[1]


@pytest.mark.parametrize("start_a, end_a", [(0.0, 40e-6), (40e-6, 0.0)])
def test_a_load_edge_steps_every_nanosecond(start_a, end_a):
    steps = modelsim.ramp(1e-6, 4e-9, start_a, end_a, 1)
    assert [step.time_s for step in steps] == pytest.approx([1.001e-6, 1.002e-6, 1.003e-6, 1.004e-6], abs=1e-15)
    expected = [start_a + (end_a - start_a) * index / 4 for index in range(1, 5)]
    assert [step.load_a for step in steps] == pytest.approx(expected, abs=1e-15)
    assert {(step.range_select, step.enable) for step in steps} == {(1, 1)}


def test_a_load_edge_of_part_of_a_nanosecond_stops():
    with pytest.raises(MeasureError, match="whole number"):
        modelsim.ramp(1e-6, 2.5e-9, 0.0, 50e-6, 0)


def write_admittance(path, frequency, conductance, header="frequency conductance"):
    rows = "".join(f" {f:.8e} {g:.8e}\n" for f, g in zip(frequency, conductance))
    path.write_text(f" {header}\n{rows}")
    return path


def test_loop_run_gives_the_conductance_at_its_crossover(tmp_path):
    frequency = np.logspace(3, 7, 161)
    # 0.5 mS up to the crossover, rising to 0.8 mS above 200 kHz
    conductance = 0.5e-3 + 0.3e-3 * (frequency / 200e3) ** 2 / (1 + (frequency / 200e3) ** 2)
    path = write_admittance(tmp_path / "admittance.dat", frequency, conductance)
    assert model_bench.pass_conductance_s(path, 44.5e3) == pytest.approx(0.5142e-3, rel=1e-3)
    assert model_bench.pass_conductance_s(path, 1e6) == pytest.approx(0.7885e-3, rel=1e-3)


@pytest.mark.parametrize("header, message", [("frequency g", "conductance"), ("time conductance", "frequency")])
def test_admittance_record_without_its_columns_stops(tmp_path, header, message):
    path = write_admittance(tmp_path / "admittance.dat", [1e3, 1e5, 1e7], [1e-3] * 3, header)
    with pytest.raises(MeasureError, match=message):
        model_bench.pass_conductance_s(path, 44.5e3)


def test_missing_or_garbled_admittance_record_stops(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.pass_conductance_s(tmp_path / "absent.dat", 44.5e3)
    path = tmp_path / "garbled.dat"
    path.write_text(" frequency conductance\n 1e3 1e-3\n 1e5 nonsense\n")
    with pytest.raises(MeasureError, match="garbled"):
        model_bench.pass_conductance_s(path, 44.5e3)


def conductance_step(tmp_path, conductance_s):
    # a step from 30 to 50 uA within 1 ns, 3.3 V range, with the bleeder off and slews too fast to act
    path = tmp_path / f"conductance_{conductance_s:g}.params"
    lines = [line for line in KNOWN.read_text().splitlines()
             if not line.startswith(("pass_rise", "pass_fall", "pass_conductance"))]
    lines += ["pass_rise_a_per_s 1e4", "pass_fall_a_per_s 1e4", f"pass_conductance_s {conductance_s:g}"]
    path.write_text("\n".join(lines) + "\n")
    steps = [modelsim.Step(0.0, 30e-6, 0, 0), modelsim.Step(1e-6, 30e-6, 0, 1)]
    steps += modelsim.ramp(40e-6, 1e-9, 30e-6, 50e-6, 0)
    samples = modelsim.run(path, steps, 46e-6, 1e-9, tmp_path / path.stem)
    return load_steps.dip_below(samples["time_s"], samples["vout_v"], 40e-6, (39e-6, 40e-6), 45e-6)


def linear_dip(conductance_s, step_a=20e-6):
    # Cout s^2 V + gm s V + gm k beta V = -step_a, whose impulse answer peaks at ln(b/a)/(b-a)
    known = params.read(KNOWN)
    output_f = known["output_f"]
    crossover = 2 * np.pi * known["crossover_hz"]
    integrator = crossover * np.sqrt(1 + (crossover * output_f / conductance_s) ** 2) / known["crossover_ratio"]
    damping = conductance_s / output_f
    stiffness = conductance_s * integrator * known["ratio_low"] / output_f
    spread = np.sqrt(damping ** 2 / 4 - stiffness)
    slow, fast = damping / 2 - spread, damping / 2 + spread
    at_s = np.log(fast / slow) / (fast - slow)
    return step_a / output_f * (np.exp(-slow * at_s) - np.exp(-fast * at_s)) / (fast - slow), at_s


@pytest.mark.parametrize("conductance_s", [0.3e-3, 0.6e-3])
def test_conductance_sets_the_dip_of_the_linear_loop(tmp_path, conductance_s):
    dip = conductance_step(tmp_path, conductance_s)
    depth, at_s = linear_dip(conductance_s)
    assert dip.depth_v == pytest.approx(depth, rel=0.02)
    assert dip.at_s == pytest.approx(at_s, rel=0.05)
