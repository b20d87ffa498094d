import numpy as np
import pytest

from pixelboost.reading import MeasureError, flatten, read_netlist, read_wrdata, tokens
from synthetic import CASES, write_wrdata


def flat_of(folder, text, **files):
    for name, content in files.items():
        (folder / name).write_text(content)
    (folder / "run.sp").write_text(text)
    return flatten(read_netlist(folder / "run.sp"))


def names_and_nodes(devices):
    return {device.name: device.nodes for device in devices}


NESTED = """\
x1 looks like an instance but is the title
.include cells.spice
.global VDDA
.SUBCKT Outer A B
XMid A inner_net Middle
XCap A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ENDS Outer
XTOP vin 0 OUTER
.control
x9 nothing here nowhere
.endc
.end
x8 after the end nowhere
"""

CELLS = """\
* leaves
.subckt middle p q
xdeep q p leaf
.ends
.subckt leaf IN OUT params: w=1
* a comment between a line and its continuation
XM1 OUT IN gnd VDDA
+ sky130_fd_pr__nfet_g5v0d10v5 L = 0.5 W={w*2}  ; inline comment
+ ad='int((nf+1)/2) * W/nf * 0.29' pd = 'a b' $ dollar comment
M2 out n1 0 0 plainmos w=1 l=1
.ends leaf
"""


def test_nested_subcircuits_flatten_to_ngspice_names(tmp_path):
    flat = flat_of(tmp_path, NESTED, **{"cells.spice": CELLS})
    assert names_and_nodes(flat.mos) == {
        "xtop.xmid.xdeep.xm1": ("vin", "xtop.inner_net", "0", "vdda"),
        "xtop.xmid.xdeep.m2": ("vin", "xtop.xmid.xdeep.n1", "0", "0"),
    }
    assert names_and_nodes(flat.mim) == {"xtop.xcap": ("vin", "0")}
    assert flat.notes == []


def test_tokens_keep_quoted_and_braced_values_whole():
    words = tokens("XM1 d g s b model ad = 'int((nf+1)/2) * W/nf' w={a + b} l=0.5")
    assert words == ["XM1", "d", "g", "s", "b", "model", "ad='int((nf+1)/2) * W/nf'",
                     "w={a + b}", "l=0.5"]


def test_kit_passives_are_ignored_and_cells_noted(tmp_path):
    text = ("title\n"
            "xr a b 0 sky130_fd_pr__res_high_po w=1 l=1\n"
            "xinv a b 0 0 vin vin sky130_fd_sc_hd__inv_1\n"
            "xm b a 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")
    flat = flat_of(tmp_path, text)
    assert [device.name for device in flat.mos] == ["xm"]
    assert flat.mim == []
    assert len(flat.notes) == 1 and "1 standard cell" in flat.notes[0]


def test_kit_includes_are_not_read(tmp_path):
    text = ("title\n"
            ".include /nowhere/sky130A/libs.tech/combined/models_fet.spice\n"
            ".lib /nowhere/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            "xm a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert [device.name for device in flat_of(tmp_path, text).mos] == ["xm"]


def test_first_definition_wins_as_in_ngspice(tmp_path):
    text = ("title\nx1 a b s\n"
            ".subckt s p q\nxm p q 0 0 sky130_fd_pr__nfet_01v8\n.ends\n"
            ".subckt s p q\nxother p q 0 0 sky130_fd_pr__nfet_01v8\n.ends\n")
    flat = flat_of(tmp_path, text)
    assert [device.name for device in flat.mos] == ["x1.xm"]
    assert "defined twice" in flat.notes[0]


@pytest.mark.parametrize("text, message", [
    ("title\nx1 a b nokit_device\n", "nokit_device"),
    ("title\nx1 a b c s\n.subckt s p q\n.ends\n", "3 nodes but s has 2 ports"),
    ("title\n.subckt s p q\nxm p q 0 0 sky130_fd_pr__nfet_01v8\n", "has no .ends"),
    ("title\n.include absent.spice\n", "absent.spice is missing"),
    ("title\nx1 a s\n.subckt s p\nx2 p s\n.ends\n", "instantiates itself"),
    ("title\nxm a b 0 sky130_fd_pr__nfet_01v8\n", "has 3 nodes"),
    ("title\nxc a b c sky130_fd_pr__cap_mim_m3_2\n", "has 3 nodes"),
    ("title\n.control\nrun\n", ".control has no .endc"),
    ("title\nxm a b 0 0 sky130_fd_pr__nfet_01v8 ad='1\n", "unbalanced"),
])
def test_broken_netlists_fail_clearly(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        flat_of(tmp_path, text)


def test_ngspice_wrdata_takes_the_first_of_repeated_names():
    waves = read_wrdata(CASES / "ngspice_wrdata.dat")
    assert waves.names.count("time") == 2
    assert waves.time[2] == pytest.approx(2e-10)
    assert waves.column("vvin#branch")[1] == pytest.approx(-8.57142857e-8)
    assert waves.column("vsense#branch")[0] == pytest.approx(5e-5)
    assert not waves.column("gnd").any()


def test_wrdata_reads_every_column(tmp_path):
    time = np.linspace(0, 1e-6, 7)
    write_wrdata(tmp_path / "top.dat", time, {"vout": time * 2, "xtop.n1": -time})
    waves = read_wrdata(tmp_path / "top.dat")
    assert np.allclose(waves.column("VOUT"), time * 2, rtol=1e-14, atol=0)
    assert np.allclose(waves.column("xtop.n1"), -time, rtol=1e-14, atol=0)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("0 1\n1 2\n", "header naming time"),
    ("time v\n0 1\n1 2x\n", "garbled"),
    ("time v\n0 1\n1\n", "garbled"),
    ("time v w\n0 1\n1 2\n", "2 columns of data but 3 names"),
    ("time v\n0 1\n", "fewer than two rows"),
    ("time v\n0 1\n1 nan\n", "not finite in column v"),
    ("time v\n0 1\n2 1\n1 1\n", "time running backwards"),
])
def test_broken_wrdata_fails_clearly(tmp_path, text, message):
    (tmp_path / "top.dat").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(tmp_path / "top.dat")


def test_missing_column_is_named(tmp_path):
    write_wrdata(tmp_path / "top.dat", np.linspace(0, 1, 3), {"vout": np.ones(3)})
    waves = read_wrdata(tmp_path / "top.dat")
    with pytest.raises(MeasureError, match="no column vin"):
        waves.column("vin")
