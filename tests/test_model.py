from pathlib import Path

import numpy as np
import pytest

from pixelboost import modelsim, params, pumpfit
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
