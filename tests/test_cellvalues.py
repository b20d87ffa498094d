import pytest

from pixelboost.cellvalues import flying_units
from pixelboost.reading import MeasureError

CORE = """* core
.subckt pb_pump_core VIN CA1 CB1 CA2 CB2 V1 VPUMP VBULK VSS
X1 top1a CA1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 top1a CA1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
XC2 TOP1B CB1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=12 m=12
XC3 TOP2A CA2 sky130_fd_pr__cap_mim_m3_1 W = 30 L = 30 m=1
XC4 TOP2B CB2 sky130_fd_pr__cap_mim_m3_1 W=20
+ L=25
X9 V1 top1a top1b VIN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends
.subckt other A CA1
X1 A CA1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
"""


def test_units_are_counted_on_each_plate(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    units = flying_units(path)
    assert units["CA1"] == {(30.0, 30.0): 2}
    assert units["CB1"] == {(30.0, 30.0): 12}
    assert units["CA2"] == {(30.0, 30.0): 1}
    assert units["CB2"] == {(20.0, 25.0): 1}


def test_a_plate_without_capacitor_stops(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("XC3 TOP2A CA2", "XC3 TOP2A CB2"))
    with pytest.raises(MeasureError, match="CA2"):
        flying_units(path)


def test_a_missing_cell_stops(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("pb_pump_core", "pb_pump_other"))
    with pytest.raises(MeasureError, match="pb_pump_core"):
        flying_units(path)
