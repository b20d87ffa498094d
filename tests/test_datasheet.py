import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

from pixelboost import datasheet, plots, post, results
from pixelboost.reading import MeasureError
from synthetic import CASES, events_run, light_run, top_run

MODEL = CASES / "model"
TOP_ABOUT = "Output error at 0 and 50 uA (transistors)"
NOISE_ABOUT = "Integrated output noise (schematic, .noise estimate)"
RIPPLE_ABOUT = "Ripple, stretch goal"
MODEL_ABOUT = "Model against transistors"
BIASOK_ABOUT = "VREF level at which BIASOK rises, reported and not bound"

CONFIG = f"""
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -30

[[cell]]
name = "pb_pump_core"
layout = "build/layout/pb_pump_core.mag"
parasitics = "c"

[[bench]]
name = "top"
deck = "benches/top.sp"

[[bench]]
name = "light"
deck = "benches/light.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "biasok"
deck = "benches/biasok.sp"

[[spec]]
name = "vout"
figure = "top.vout_err_pct"
min = -3.0
max = 3.0
unit = "%"
at = {{ vsel = [0, 1] }}
about = "{TOP_ABOUT}"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 300.0
unit = "uV"
at = {{ vsel = [0, 1], iload = [0.0, 5e-5] }}
about = "{NOISE_ABOUT}"

[[spec]]
name = "ripple_stretch"
figure = "top.ripple_mv"
max = 1.0
unit = "mV"
stretch = true
about = "{RIPPLE_ABOUT}"

[[spec]]
name = "biasok_level"
figure = "biasok.vref_biasok_v"
stretch = true
unit = "V"
about = "{BIASOK_ABOUT}"

[[spec]]
name = "model_agreement"
figure = "model.agree_pct"
max = 3.0
unit = "%"
about = "{MODEL_ABOUT}"
"""

DRAWN_CONFIG = """
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "pump_core"
deck = "benches/pump_core.sp"

[[spec]]
name = "pump_core_vpump"
figure = "pump_core.vpump_v"
min = 4.2
unit = "V"
about = "VPUMP at 58 uA"
"""

README = """# osspixelboost

osspixelboost is a boosted rail made up for this test.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VOUT | output | regulated rail |

## Design

Text.
"""

VALUES = [
    ("vout", "tt vsel=0", -0.2), ("vout", "tt vsel=0", 0.5),
    ("vout", "tt vsel=1", -0.9), ("vout", "tt vsel=1", 0.3),
    ("noise", "tt iload=0.0 vsel=0", 190.0), ("noise", "tt iload=5e-05 vsel=1", 150.0),
    ("ripple_stretch", "tt vsel=0", 1.5), ("ripple_stretch", "tt vsel=1", 0.4),
    ("biasok_level", "tt", 0.92), ("biasok_level", "ss_cold", 0.99),
]
STATUS = {TOP_ABOUT: "met on the schematic", NOISE_ABOUT: "met on the schematic",
          RIPPLE_ABOUT: "missed on the schematic (stretch)", MODEL_ABOUT: "not measured",
          BIASOK_ABOUT: "met on the schematic (stretch)"}


def write_run(run, values=VALUES, figures=None):
    spec = run / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},%,schematic" for row, where, value in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    table += [f"| {about} | x | x | x | x | x | x | {status} |" for about, status in STATUS.items()]
    (spec / "table.md").write_text("\n".join(table) + "\n")
    figures = figures or {"spec.vout": -0.9, "spec.noise": 190.0, "spec.ripple_stretch": 1.5, "spec.biasok_level": 0.92}
    report = {"verdict": "OPEN", "figures": figures, "checks": {"spec": {"status": "open", "items": [
        {"name": "model_agreement", "status": "fail", "pending": "the model is not built"}]}}}
    (run / "report.json").write_text(json.dumps(report))


def write_drawn_run(run):
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\npump_core_vpump,tt,5.06,V,layout\npump_core_vpump,ss_cold,4.5,V,layout\n")
    (run / "spec" / "table.md").write_text(
        "| Row | Where | Status |\n|---|---|---|\n| VPUMP at 58 uA | ss_cold | met |\n")
    report = {"verdict": "PASS", "figures": {"spec.pump_core_vpump": 4.5, "pb_pump_core.area_um2": 62836.7},
              "checks": {"spec": {"items": []},
                         "drc": {"items": [{"name": "pb_pump_core", "status": "pass", "text": "no violation"}]},
                         "lvs": {"items": [{"name": "pb_pump_core", "status": "pass", "text": "14 devices match"}]}}}
    (run / "report.json").write_text(json.dumps(report))


def set_target(level):
    def change(time, columns):
        columns["target"] = np.full_like(time, level)
    return change


def whole_circuit_run(folder, level):
    folder.mkdir(parents=True)
    top_run(folder, change=set_target(level))
    (folder / "post.log").write_text("\n".join(post.top(folder)) + "\n")


def curve_run(folder, bench, margin):
    folder.mkdir(parents=True)
    frequency = np.logspace(1, 9, 50)
    if bench == "loop":
        columns = {"tdb": 80 - 20 * np.log10(frequency / 10), "tph": np.full_like(frequency, margin - 180)}
        printed = f"fc_khz = 10\npm_deg = {margin}\ngm_db = 12\n"
    else:
        columns = {"onoise_spectrum": 1e-7 / np.sqrt(frequency)}
        printed = "vn_uv = 190\n"
    names = ["frequency", *columns]
    data = np.column_stack([frequency, *columns.values()])
    with open(folder / f"{bench}.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    (folder / "run.log").write_text("No. of Data Rows : 50\n" + printed)


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    (root / "signoff").mkdir()
    (root / "signoff" / "pixelboost.toml").write_text(CONFIG)
    (root / "signoff" / "pending").write_text(
        "# open items\npixelboost:spec:model_agreement  the model is not built\nmodel  make model is not built\n")
    (root / "README.md").write_text(README)
    (root / "doc").mkdir()
    plots.save(plots.figure()[0], root / "doc" / "pb_pump_core.png")
    (root / "signoff" / "pb_pump_core.toml").write_text(DRAWN_CONFIG)
    write_drawn_run(root / "build" / "signoff" / "pb_pump_core")
    run = root / "build" / "signoff" / "pixelboost"
    write_run(run)
    for vsel, level in ((0, 3.3), (1, 3.8)):
        whole_circuit_run(run / "spec" / "top" / f"tt_vsel_{vsel}", level)
    for corner in ("tt", "ss_cold"):
        for vsel in (0, 1):
            light = run / "spec" / "light" / f"{corner}_vsel_{vsel}"
            light.mkdir(parents=True)
            light_run(light)
            if corner == "ss_cold":
                top = run / "spec" / "top" / f"{corner}_vsel_{vsel}"
                top.mkdir(parents=True)
                top_run(top)
    steps = run / "spec" / "events" / "tt_part_1.0"
    steps.mkdir(parents=True)
    events_run(steps, part=1)
    curves = root / "build" / "datasheet" / "curves" / "spec"
    for bench in ("loop", "noise"):
        for iload in ("0.0", "5e-05"):
            for vsel in ("0.0", "1.0"):
                curve_run(curves / bench / f"tt_iload_{iload}_vsel_{vsel}", bench, 60 + 10 * float(vsel))
    shutil.copytree(MODEL, root / "build" / "model")
    return root


def copy_project(project, tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(project, root)
    return root


def run_datasheet(root):
    return subprocess.run([sys.executable, "-m", "pixelboost.datasheet", "--root", str(root)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(project):
    result = run_datasheet(project)
    assert result.returncode == 0, result.stderr
    return (project / "doc" / "datasheet.md").read_text()


def table_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


def test_generated_line_comes_first(built):
    first = built.splitlines()[0]
    assert "generated by `make datasheet` (python/pixelboost/datasheet.py)" in first


def test_design_pins_and_range_come_from_the_files(built):
    assert "osspixelboost is a boosted rail made up for this test." in built
    assert "| VOUT | output | regulated rail |" in built
    assert "| Supply VIN | 1.62 to 1.8 V |" in built
    assert "| Temperature | -30 to 27 C |" in built
    assert "| Output VOUT | 3.3 V or 3.8 V |" in built
    assert "| Load current | 0 to 50 uA |" in built
    assert "| Load capacitance | 200 pF |" in built


def test_worst_row_with_its_place_and_view(built):
    line = table_line(built, "vout")
    assert "| within ±3 % | -0.9 % | tt, 3.8 V range, load window 35 to 45 us | extracted core | met |" in line


def test_drawn_cell_rows_and_checks(built):
    assert "From `signoff run signoff/pb_pump_core.toml`, verdict PASS" in built
    assert "| at least 4.2 V | 4.5 V | ss_cold | extracted | met |" in table_line(built, "pump_core_vpump")
    assert "| LVS | pb_pump_core | pass | 14 devices match |" in built
    assert "Its bounding box is 62837 um2 (`signoff run signoff/pb_pump_core.toml`)" in built


def test_noise_row_is_schematic(built):
    line = table_line(built, "noise")
    assert "| 190 uV | tt, 3.3 V range, 0 uA | schematic | met |" in line


def test_biasok_row_is_schematic_and_reads_the_reported_level(built):
    # a row with no bound has no worst value, so the datasheet shows what the sign-off reports
    line = table_line(built, "biasok_level (stretch)")
    assert "| none | 0.92 V | tt | schematic | met |" in line


def test_stretch_and_pending_rows_are_marked(built):
    assert "| missed |" in table_line(built, "ripple_stretch (stretch)")
    line = table_line(built, "model_agreement")
    assert "| model | not measured, pending |" in line
    assert "| model | make model is not built |" in built


def test_curves_are_small_pictures(built, project):
    for name in ("startup", "efficiency", "ripple", "loop", "noise", "load_step"):
        path = project / "doc" / f"datasheet_{name}.png"
        assert path.is_file(), name
        assert path.stat().st_size < 80_000, name
        assert f"](datasheet_{name}.png)" in built


def test_curve_figures_name_their_runs(built):
    assert datasheet.CURVES_COMMAND in built
    assert "| tt, 3.8 V range, 50 uA | 10 | 70 | 12 |" in built
    assert "largest tone of VOUT is 50 uV at 20 MHz" in built
    assert "| 2 | 50 | -20 |" in built
    assert "| 5 | 0 | 16 |" in built


def test_missing_report_fails(project, tmp_path):
    root = copy_project(project, tmp_path)
    (root / "build" / "signoff" / "pixelboost" / "report.json").unlink()
    result = run_datasheet(root)
    assert result.returncode != 0
    assert "report.json" in result.stderr


def test_values_from_another_run_fail(project, tmp_path):
    root = copy_project(project, tmp_path)
    write_run(root / "build" / "signoff" / "pixelboost",
              figures={"spec.vout": 0.5, "spec.noise": 190.0, "spec.ripple_stretch": 1.5})
    result = run_datasheet(root)
    assert result.returncode != 0
    assert "different runs" in result.stderr


def test_missing_model_record_fails_and_says_so(project, tmp_path):
    root = copy_project(project, tmp_path)
    (root / "build" / "model" / "load_step.csv").unlink()
    result = run_datasheet(root)
    assert result.returncode != 0
    assert "load_step.csv" in result.stderr
    text = (root / "doc" / "datasheet.md").read_text()
    assert "Not generated:" in text and "load_step.csv is missing" in text


def test_missing_curve_run_fails(project, tmp_path):
    root = copy_project(project, tmp_path)
    shutil.rmtree(root / "build" / "datasheet" / "curves" / "spec" / "noise")
    result = run_datasheet(root)
    assert result.returncode != 0
    assert "noise" in result.stderr


def test_garbled_printed_figure_fails(project, tmp_path):
    root = copy_project(project, tmp_path)
    log = root / "build" / "datasheet" / "curves" / "spec" / "loop" / "tt_iload_0.0_vsel_0.0" / "run.log"
    log.write_text("fc_khz = 10\npm_deg = banana\ngm_db = 12\n")
    result = run_datasheet(root)
    assert result.returncode != 0
    assert "pm_deg" in result.stderr


def values(*numbers):
    return [results.Value("tt", number, "%", "schematic", order) for order, number in enumerate(numbers)]


@pytest.mark.parametrize("numbers, expected", [
    ((1.0, -2.0), -2.0), ((-2.0, 1.0), -2.0),
    ((2.5, -1.0), 2.5), ((-1.0, 2.5), 2.5),
])
def test_two_sided_worst_is_nearest_a_limit(numbers, expected):
    assert results.worst(values(*numbers), results.Limit(-3.0, 3.0)).value == expected


@pytest.mark.parametrize("limit, numbers, expected", [
    (results.Limit(None, 5.0), (0.3, 0.4), 0.4), (results.Limit(None, 5.0), (0.4, 0.3), 0.4),
    (results.Limit(45.0, None), (80.0, 67.0), 67.0), (results.Limit(45.0, None), (67.0, 80.0), 67.0),
])
def test_one_sided_worst(limit, numbers, expected):
    assert results.worst(values(*numbers), limit).value == expected


@pytest.mark.parametrize("numbers", [(1.0, 2.0), (2.0, 1.0)])
def test_unbounded_row_shows_the_reported_value_in_either_order(numbers):
    assert results.worst(values(*numbers), results.Limit(None, None), reported=1.0).value == 1.0
    assert results.worst(values(*numbers), results.Limit(None, None), reported=3.0) is None


def test_equal_values_go_to_the_first_printed():
    assert results.worst(values(0.5, 0.5), results.Limit(None, 1.0)).order == 0


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nvout,tt,abc,%,schematic\n")
    with pytest.raises(MeasureError, match="cannot read 'abc'"):
        results.read_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\nvout,tt,1\n")
    with pytest.raises(MeasureError, match="columns"):
        results.read_values(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        results.read_values(tmp_path)


def test_table_with_a_row_twice_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(
        "| Row | Where | Status |\n|---|---|---|\n| A | tt | met |\n| A | tt | met |\n")
    with pytest.raises(MeasureError, match="twice"):
        results.read_table(tmp_path)


def test_pending_row_without_reason_fails(tmp_path):
    (tmp_path / "pending").write_text("# comment\nmodel  not built\nlonely\n")
    with pytest.raises(MeasureError, match="no reason"):
        results.read_pending(tmp_path / "pending")


@pytest.mark.parametrize("name, expected", [
    ("ss_cold_iload_5e-05_vsel_1.0", ("ss_cold", {"iload": 5e-5, "vsel": 1.0}, None)),
    ("tt_vsel_1_sample_4", ("tt", {"vsel": 1.0}, 4)),
    ("ff_hot", ("ff_hot", {}, None)),
])
def test_run_folder_names(name, expected):
    assert datasheet.parse_folder(name, ["tt", "ss_cold", "ff_hot"]) == expected


@pytest.mark.parametrize("name", ["slow_vsel_1", "tt_vsel", "tt_vsel_x"])
def test_garbled_run_folder_names_fail(name):
    with pytest.raises(MeasureError):
        datasheet.parse_folder(name, ["tt", "ss_cold"])


def test_conditions_read_as_ranges_and_loads():
    text = datasheet.condition_text("ff_hot iload=5e-05 vsel=1 sample 2", {0.0: 3.3, 1.0: 3.8}, ["ff_hot"], "x")
    assert text == "ff_hot, 3.8 V range, 50 uA, mismatch sample 2, x"
    assert datasheet.condition_text("the bounding box", {}, ["tt"]) == "the bounding box"


def test_context_is_the_line_above_the_figure(tmp_path):
    (tmp_path / "post.log").write_text(
        "enable at 30.00 us: peak 0.74%\npeak_pct = 0.7\nvg_max_device: x\nrelease at 90.05 us: peak 3.7%\n"
        "peak_pct = 3.7\n")
    assert results.printed_context(tmp_path, "peak_pct", 1) == "enable at 30.00 us"
    assert results.printed_context(tmp_path, "peak_pct", 2) == "release at 90.05 us"


@pytest.mark.parametrize("text, value", [("200p", 200e-12), ("1.5u", 1.5e-6), ("2meg", 2e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value)


def test_load_capacitance_needs_exactly_one(tmp_path):
    (tmp_path / "run.sp").write_text("title\nCload vout 0 200p\nCother vout 0 1p\n")
    with pytest.raises(MeasureError, match="2 capacitors"):
        datasheet.load_capacitance(tmp_path / "run.sp")


def test_load_steps_of_the_model_record():
    steps = plots.load_steps(plots.read_records(MODEL / "load_step.csv", plots.LOAD_STEP_COLUMNS))
    assert [step.time for step in steps] == pytest.approx([2e-6, 5e-6])
    assert [step.load_a for step in steps] == pytest.approx([5e-5, 0.0])
    assert [step.excursion_v for step in steps] == pytest.approx([-0.020, 0.016])


def test_a_range_change_ends_the_window_of_a_load_step():
    time = np.arange(8) * 1e-6
    record = {"time_s": time, "load_a": np.array([0, 0, 5e-5, 5e-5, 0, 0, 0, 0.0]),
              "range": np.array([0, 0, 0, 0, 0, 0, 1, 1.0]),
              "vout_v": np.array([3.3, 3.3, 3.25, 3.29, 3.31, 3.30, 3.8, 3.8])}
    steps = plots.load_steps(record)
    assert [step.excursion_v for step in steps] == pytest.approx([-0.05, 0.02])


def test_largest_tone_leaves_out_zero_hertz():
    record = plots.read_records(MODEL / "ripple_spectrum.csv", plots.SPECTRUM_COLUMNS)
    assert plots.largest_tone(record) == pytest.approx((2e7, 5e-5))
    assert plots.largest_tone(record, "vpump_v") == pytest.approx((2e7, 4e-2))


def test_largest_tone_in_either_order():
    record = {"frequency_hz": np.array([0.0, 1e7, 2e7]), "vout_v": np.array([3.3, 6e-5, 5e-5])}
    assert plots.largest_tone(record) == pytest.approx((1e7, 6e-5))


@pytest.mark.parametrize("text, message", [
    ("time_s,load_a\n0,0\n1,0\n", "no column"),
    ("time_s,load_a,range,vpump_v,vout_v\n0,0,0,5,x\n1,0,0,5,3.3\n", "not a number"),
    ("time_s,load_a,range,vpump_v,vout_v\n0,0,0,5,3.3\n0,0,0,5,3.3\n", "does not rise"),
    ("time_s,load_a,range,vpump_v,vout_v\n0,0,0,5,3.3\n", "fewer than two rows"),
    ("time_s,load_a,range,vpump_v,vout_v\n0,0,0,5,3.3\n1,0,0,5\n", "fields"),
    ("", "empty"),
])
def test_garbled_model_records_fail(tmp_path, text, message):
    (tmp_path / "load_step.csv").write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.read_records(tmp_path / "load_step.csv", plots.LOAD_STEP_COLUMNS)


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_records(tmp_path / "ripple_spectrum.csv", plots.SPECTRUM_COLUMNS)


def test_efficiency_of_the_load_window(tmp_path):
    top_run(tmp_path)
    curve = plots.efficiency(tmp_path, None)
    mean_in = 1.8 * (200e-6 * 2 + 150e-6 * 0.001 + 100e-6 * 7.999) / 10
    assert curve.load_ua == pytest.approx([50.0], rel=1e-3)
    assert curve.percent == pytest.approx([100 * 3.7775 * 50e-6 / mean_in], rel=2e-3)


def test_efficiency_at_light_loads(tmp_path):
    (tmp_path / "top").mkdir()
    (tmp_path / "light").mkdir()
    top_run(tmp_path / "top")
    light_run(tmp_path / "light")
    curve = plots.efficiency(tmp_path / "top", tmp_path / "light")
    assert curve.load_ua == pytest.approx([5.0, 10.0, 15.0, 50.0], rel=1e-3)
    # 100 uA from 1.8 V, and VOUT of 3.297, 3.29 then 3.333 V with a ramp and ripple that average out
    assert curve.percent[0] == pytest.approx(100 * 3.297 * 5e-6 / 180e-6, rel=2e-3)
    assert curve.percent[2] == pytest.approx(100 * 3.333 * 15e-6 / 180e-6, rel=2e-3)


def test_circuit_load_steps_come_from_the_events_run(built, project):
    assert (project / "doc" / "datasheet_load_step_circuit.png").is_file()
    assert "spec/events/tt_part_1.0 of bench events at tt" in built
    # the synthetic run's release at 3.3 V peaks at 3.42 V and dips to 3.28 V
    assert "| 25.05 | release | 3.3 | 0.6061 | 3.636 |" in built
    assert "| 3 | restore |" not in built


def test_missing_events_run_fails(project, tmp_path):
    root = copy_project(project, tmp_path)
    shutil.rmtree(root / "build" / "signoff" / "pixelboost" / "spec" / "events")
    result = run_datasheet(root)
    assert result.returncode != 0
    assert "events" in result.stderr
