import subprocess
import sys

import pytest

from pixelboost import conditions


def test_ranges_map_to_selection():
    assert conditions.selection("3v3") == 0
    assert conditions.selection("3v8") == 1


@pytest.mark.parametrize("word", ["3.3", "3V3", "", "3v80"])
def test_bad_range_is_refused(word):
    with pytest.raises(conditions.BadCondition):
        conditions.selection(word)


@pytest.mark.parametrize("word, value", [("50u", 50e-6), ("2.5e-5", 25e-6), ("0", 0.0), ("10uA", 10e-6), (".02m", 20e-6)])
def test_loads_are_read_with_their_suffix(word, value):
    assert conditions.load(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["60u", "fifty", "-5u", "5x", "1"])
def test_bad_load_is_refused(word):
    with pytest.raises(conditions.BadCondition):
        conditions.load(word)


def test_command_prints_parameters():
    done = subprocess.run([sys.executable, "-m", "pixelboost.conditions", "RANGE=3v8", "ILOAD=20u"], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split() == ["vsel=1", "iload=2e-05"]


def test_command_fails_on_bad_range():
    done = subprocess.run([sys.executable, "-m", "pixelboost.conditions", "RANGE=5v0"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "RANGE" in done.stderr and done.stdout == ""
