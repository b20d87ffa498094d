import pytest

from pixelboost import params
from pixelboost.reading import MeasureError


def test_written_values_read_back(tmp_path):
    path = tmp_path / "corner.params"
    params.write(path, "generated for a test", [("vo_v", 5.25, "open-circuit voltage"), ("rs_ohm", 4100.0, "resistance")])
    assert path.read_text().startswith("# generated for a test\n")
    assert params.read(path) == {"vo_v": 5.25, "rs_ohm": 4100.0}


def test_writing_a_value_that_is_not_finite_stops(tmp_path):
    with pytest.raises(MeasureError, match="rs_ohm"):
        params.write(tmp_path / "bad.params", "test", [("rs_ohm", float("inf"), "resistance")])


@pytest.mark.parametrize("text", ["vo_v\n", "vo_v 5.2 V\n", "vo_v five\n", "vo_v nan\n"])
def test_garbled_lines_stop(tmp_path, text):
    path = tmp_path / "garbled.params"
    path.write_text("# header\n" + text)
    with pytest.raises(MeasureError):
        params.read(path)


def test_missing_file_stops(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        params.read(tmp_path / "absent.params")
