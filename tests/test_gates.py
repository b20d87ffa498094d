import pytest

from pixelboost.gates import kit_subcircuits, main, subcircuit
from pixelboost.reading import MeasureError

KIT = """\
* kit cells
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt sky130_fd_sc_hd__and2_0 A B VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""

GATES = """\
module pb_ctrl(CLK, RSTN, EN, RANGE, BIASOK, CLKG, ENG, RSEL);
  input CLK;
  wire [1:0] sync;
  sky130_fd_sc_hd__dfrtp_1 _04_ (
    .CLK(CLK),
    .D(EN),
    .Q(sync[0]),
    .RESET_B(RSTN)
  );
  sky130_fd_sc_hd__and2_0 _05_ (
    .A(sync[0]),
    .B(BIASOK),
    .X(ENG)
  );
  sky130_fd_sc_hd__dfrtp_1 _06_ (
    .CLK(CLK),
    .D(RANGE),
    .Q(sync[1]),
    .RESET_B(RSTN)
  );
  assign sync[1] = RSEL;
endmodule
"""


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_cells_keep_the_kit_port_order_with_supplies_mapped():
    text, used = subcircuit(GATES, kit_subcircuits(KIT))
    lines = instance_lines(text)
    assert lines["xcell_04_"] == ["CLK", "EN", "RSTN", "VSS", "VSS", "VIN", "VIN", "sync_0",
                                  "sky130_fd_sc_hd__dfrtp_1"]
    assert lines["xcell_05_"] == ["sync_0", "BIASOK", "VSS", "VSS", "VIN", "VIN", "ENG_logic",
                                  "sky130_fd_sc_hd__and2_0"]
    assert used == ["sky130_fd_sc_hd__and2_0", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1"]


def test_an_assign_keeps_the_port_name_and_outputs_pass_buffers():
    text, _ = subcircuit(GATES, kit_subcircuits(KIT))
    lines = instance_lines(text)
    assert lines["xcell_06_"][-2] == "RSEL_logic"
    assert lines["xrsel"] == ["RSEL_logic", "VSS", "VSS", "VIN", "VIN", "RSEL", "sky130_fd_sc_hd__buf_2"]
    assert text.splitlines()[0] == ".subckt pb_ctrl CLK RSTN EN RANGE BIASOK CLKG ENG RSEL VIN VSS"


def test_a_cell_missing_from_the_kit_fails():
    with pytest.raises(MeasureError, match="and2_0"):
        subcircuit(GATES, kit_subcircuits(KIT.split(".subckt sky130_fd_sc_hd__and2_0")[0]))


def test_an_expression_fails():
    with pytest.raises(MeasureError, match="expression"):
        subcircuit(GATES.replace("assign sync[1] = RSEL;", "assign RSEL = sync[1] & EN;"), kit_subcircuits(KIT))


def test_another_module_fails():
    with pytest.raises(MeasureError, match="not pb_ctrl"):
        subcircuit(GATES.replace("module pb_ctrl(", "module nokit_ctrl("), kit_subcircuits(KIT))


def test_empty_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        kit_subcircuits("* nothing\n")
    with pytest.raises(MeasureError):
        subcircuit("module pb_ctrl(CLK);\nendmodule\n", kit_subcircuits(KIT))
    (tmp_path / "gates.v").write_text("garbled")
    (tmp_path / "kit.spice").write_text(KIT)
    assert main([str(tmp_path / "gates.v"), str(tmp_path / "kit.spice"),
                 str(tmp_path / "out.spice"), str(tmp_path / "cells.spice")]) == 1
