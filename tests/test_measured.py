import subprocess
import sys
from pathlib import Path

import pytest

from pixelboost import measured
from pixelboost.reading import MeasureError

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MET = "| Output error at 0 and 50 uA, both ranges (transistors) | within 3 | 0.02 | % | tt iload=2e-05 vsel=1 | 0.02 | 0.02 | met |\n"
MISSED = ("| Efficiency at 50 uA, 3.3 V (transistors) | at least 30 | 26.6 | % | tt iload=2e-05 vsel=1 | 26.6 | 26.6 "
          "| missed |\n")
STRETCH = ("| Output noise, stretch goal (schematic, .noise estimate) | at most 150 | 201.77 | uV | tt iload=0.0 vsel=1 "
           "| 201.77 | 201.77 | missed on the schematic (stretch) |\n")
NOT_MEASURED = "| Time to 90% at 50 uA (transistors) | at most 40 |  | us |  |  |  | not measured |\n"
VALUES = ("row,where,value,unit,netlist\n"
          "vout,tt iload=2e-05 vsel=1,0.02,%,configured\n"
          "efficiency,tt iload=2e-05 vsel=1,26.6,%,configured\n"
          "noise_stretch,tt iload=0.0 vsel=1,201.774,uV,schematic\n")


def run_folder(tmp_path, table=HEAD + MET + MISSED + STRETCH, values=VALUES):
    spec = tmp_path / "spec"
    spec.mkdir()
    if table is not None:
        (spec / "table.md").write_text(table)
    if values is not None:
        (spec / "values.csv").write_text(values)
    return tmp_path


def command(folder, status):
    return subprocess.run([sys.executable, "-m", "pixelboost.measured", "--status", str(status), str(folder)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("status", [0, 1])
def test_met_and_missed_rows_pass(tmp_path, status):
    result = command(run_folder(tmp_path), status)
    assert result.returncode == 0, result.stderr
    assert "3 figures of 3 rows" in result.stdout


def test_row_without_figure_fails(tmp_path):
    folder = run_folder(tmp_path, table=HEAD + MET + NOT_MEASURED + MISSED + STRETCH)
    result = command(folder, 1)
    assert result.returncode == 1
    assert "Time to 90% at 50 uA" in result.stderr
    assert "Output error" not in result.stderr


@pytest.mark.parametrize("status", [2, 3, -9])
def test_unfinished_signoff_fails(tmp_path, status):
    result = command(run_folder(tmp_path), status)
    assert result.returncode == 1
    assert f"exited with {status}" in result.stderr


@pytest.mark.parametrize("table, values, message", [
    (None, VALUES, "table.md is missing"),
    (HEAD + MET + MISSED + STRETCH, None, "values.csv is missing"),
    (HEAD, "row,where,value,unit,netlist\n", "lists no row"),
    (MET + MISSED, VALUES, "header"),
    (HEAD + MET + "| Efficiency | at least 30 | 26.6 | % | tt\n" + STRETCH, VALUES, "cannot read"),
    (HEAD + MET + MISSED.replace("| missed |", "|  |") + STRETCH, VALUES, "cannot read"),
    (HEAD + MET + MISSED + STRETCH, VALUES.replace("26.6,%", "26.6.1,%"), "cannot read '26.6.1' as a number"),
    (HEAD + MET + MISSED + STRETCH, VALUES.replace("26.6,%", "nan,%"), "efficiency is nan"),
    (HEAD + MET + MISSED + STRETCH, VALUES.replace("efficiency,", "efficiency;"), "cannot read"),
    (HEAD + MET + MISSED + STRETCH, VALUES.replace("row,where", "name,where"), "does not start"),
    (HEAD + MET + MISSED + STRETCH, "\n".join(VALUES.splitlines()[:3]) + "\n", "3 rows but"),
    (HEAD + MET + MISSED.replace("| missed |", "| waived |") + STRETCH, VALUES, "does not know"),
])
def test_bad_run_folder_fails(tmp_path, table, values, message):
    result = command(run_folder(tmp_path, table, values), 1)
    assert result.returncode == 1
    assert message in result.stderr


def test_check_counts_figures_of_every_condition(tmp_path):
    values = VALUES + "vout,tt iload=0.0 vsel=1,0.01,%,configured\n"
    assert measured.check(run_folder(tmp_path, values=values), 1) == (3, 4)


# table.md and values.csv as signoff sim left them: small decks that run, crash or print too little,
# the loop and noise benches at tt, and bench top with an ngspice that stops at once with an error
FIXTURES = Path(__file__).parent / "fixtures" / "measured"


@pytest.mark.parametrize("name, rows, figures", [("scratch_ran", 2, 2), ("loop_noise_ran", 5, 28)])
def test_signoff_run_folder_with_figures_passes(name, rows, figures):
    assert measured.check(FIXTURES / name, 1) == (rows, figures)


@pytest.mark.parametrize("name, row", [
    ("scratch_crashed", "scratch_crash_x"),
    ("scratch_missing", "scratch_missing_x"),
    ("scratch_garbled", "scratch_garbled_x"),
    ("scratch_partial", "scratch_partial_x"),
    ("top_crashed", "Main function at typical, 3.3 V range (transistors)"),
])
def test_signoff_run_folder_without_figures_fails(name, row):
    with pytest.raises(MeasureError, match="no figure for") as caught:
        measured.check(FIXTURES / name, 1)
    assert row in str(caught.value)
