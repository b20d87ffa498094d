import os
import re
import subprocess
import sys

import numpy as np
import pytest

from synthetic import MICRO, light_run, top_run

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def post(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "pixelboost.post", *arguments],
                          capture_output=True, text=True, env=environment)


def figures_of(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def expected_top():
    mean_in = 1.8 * (200e-6 * 2 + 150e-6 * 0.001 + 100e-6 * 7.999) / 10
    lowest = 3.78 - 0.0005 * 9.95 - 1e-3
    return {
        "vout_v": [3.7775],
        "vout_err_pct": [100 * (lowest - 3.8) / 3.8, 100 * (3.82 - 3.8) / 3.8],
        # a 2 mV triangle on a slope of 0.5 mV/us over the whole periods from 35.03 to 44.93 us
        "ripple_mv": [1e3 * ((3.78 + 1e-3 - 0.05e-3) - (3.78 - 0.5e-3 * 9.85 - 1e-3))],
        "drift_mv": [0.5 * 9.8],
        "eff_pct": [100 * 3.7775 * 50e-6 / mean_in],
        "t90_us": [23 - 5.05],
        "pin_noload_mw": [1e3 * 1.8 * 40e-6],
        "vg_max_v": [abs(-0.5 - (1.8 + 3.2 * 0.731))],
        "vmim_max_v": [6.0 - 1.8],
    }


def test_top_prints_every_figure(tmp_path):
    result = post("top", folder=top_run(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    expected = expected_top()
    assert found.keys() == expected.keys()
    for name, values in expected.items():
        assert found[name] == pytest.approx(values, rel=2e-3), name
    assert "vg_max_device: xtop.xreg.xm2 gate-source at 12.31 us" in result.stdout
    assert "vmim_max_device: xtop.xpump.xc1 top-bottom at 20.00 us" in result.stdout
    assert "t90_note" not in result.stdout


def test_directory_on_the_command_line(tmp_path):
    top_run(tmp_path)
    result = post("top", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "vg_max_v" in figures_of(result.stdout)


def test_no_line_but_the_figures_looks_like_a_figure(tmp_path):
    result = post("top", folder=top_run(tmp_path, change=slow_start))
    figure_lines = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert len(figure_lines) == 10
    assert len(result.stdout.splitlines()) == 13


def slow_start(time, columns):
    columns["vout"] = np.minimum(columns["vout"], 3.3)


def test_slow_start_prints_a_failing_lower_bound_and_a_note(tmp_path):
    result = post("top", folder=top_run(tmp_path, change=slow_start))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["t90_us"] == pytest.approx([60 - 5.05], rel=1e-6)
    assert "t90_note: vout never reached 90% of target" in result.stdout


def garble(time, columns):
    columns["vout"][1234] = np.nan


@pytest.mark.parametrize("setup, message", [
    (lambda folder: (folder / "top.dat").unlink(), "top.dat is missing"),
    (lambda folder: (folder / "run.sp").unlink(), "run.sp is missing"),
    (lambda folder: (folder / "cells.spice").unlink(), "cells.spice is missing"),
    (lambda folder: replace(folder / "top.dat", " 5.000000000000000e-05", " 5.0000000000O0000e-05"),
     "garbled data"),
    (lambda folder: replace(folder / "cells.spice", "XR1 PG VSS VSS sky130_fd_pr__res_high_po",
                            "XR1 PG VSS VSS nokit__res_high_po"), "nokit__res_high_po"),
])
def test_broken_runs_fail_without_figures(tmp_path, setup, message):
    top_run(tmp_path)
    setup(tmp_path)
    result = post("top", folder=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("options, message", [
    ({"drop": ["vsense#branch"]}, "no column vsense#branch"),
    ({"drop": ["xtop.xreg.pg"]}, "no column for device node xtop.xreg.pg (of xtop.xreg.xm2)"),
    ({"end": 50.0}, "not the whole window 55 to 60 us"),
    ({"change": garble}, "not finite in column vout"),
])
def test_incomplete_data_fails_without_figures(tmp_path, options, message):
    result = post("top", folder=top_run(tmp_path, **options))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_run_folder_fails(tmp_path):
    result = post("top")
    assert result.returncode != 0
    assert "give --dir or set SIGNOFF_DIR" in result.stderr
    result = post("top", folder=tmp_path / "absent")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_unknown_bench_fails(tmp_path):
    result = post("nobench", folder=tmp_path)
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


def test_light_loads_print_each_window(tmp_path):
    result = post("light", folder=light_run(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["load_ua"] == pytest.approx([5.0, 10.0, 15.0], rel=1e-3)
    assert found["vout_err_pct"] == pytest.approx(
        [100 * (3.2965 - 3.3) / 3.3, 100 * (3.29 - 3.3) / 3.3, 100 * 0.033 / 3.3], rel=1e-3)
    # whole periods from 40.03 to 44.93 us, 60.03 to 64.93 us and 80.03 to 84.93 us
    assert found["ripple_mv"] == pytest.approx([1.0, 4.93 - 0.03, 0.0], rel=1e-3, abs=1e-6)
    assert found["drift_mv"] == pytest.approx([0.0, 64.88 - 60.08, 0.0], abs=1e-3)
    assert "load window 60 to 65 us" in result.stdout


def test_light_loads_need_every_window(tmp_path):
    result = post("light", folder=light_run(tmp_path, end=82.0))
    assert result.returncode != 0
    assert "not the whole window 80 to 85 us" in result.stderr
    assert result.stdout == ""
