import json

import pytest

from pixelboost.logic import LogicError, bench_figure, flow_figures

BENCH_OUTPUT = """FAIL CLKG at 1550.000 ns: high for 1.000 ns, CLK is high for 50.000 ns
checks 2617, CLKG pulses 9035
failures = 3
rtl/bench/pb_ctrl_bench.sv:259: $finish called at 1288950000 (1ps)
"""

DRC_MARKER = """  violation type: Short
    srcs: net5 net7
    congestion information:
    bbox = ( 10.1, 12.3 ) - ( 10.4, 12.5 ) on Layer met1
"""


def test_bench_figure_reads_its_own_count():
    assert bench_figure(BENCH_OUTPUT, "failures") == 3
    assert bench_figure("unknowns = 0\nfailures = 7\n", "unknowns") == 0


@pytest.mark.parametrize("text", [
    "checks 12\n",
    "failures = 1\nfailures = 0\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = x\n",
    "",
])
def test_bench_figure_refuses_a_missing_or_garbled_count(text):
    with pytest.raises(LogicError):
        bench_figure(text, "failures")


def write_run(folder, drc=0, antenna=0, congestion=0, setup=48.39, hold=0.103, markers=None):
    logs = folder / "logs"
    reports = folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 5,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }))
    (logs / "5_1_grt.json").write_text(json.dumps({"globalroute__design__violations": congestion}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
    }))
    count = drc if markers is None else markers
    (reports / "5_route_drc.rpt").write_text(DRC_MARKER * count)
    return logs, reports


def test_flow_figures_of_a_clean_run(tmp_path):
    figures = flow_figures(*write_run(tmp_path))
    assert figures == {"violations": 0, "setup_slack_ns": 48.39, "hold_slack_ns": 0.103}


def test_flow_figures_add_every_kind_of_violation_and_keep_the_sign_of_slack(tmp_path):
    figures = flow_figures(*write_run(tmp_path, drc=2, antenna=1, congestion=4, setup=-0.25, hold=-0.02))
    assert figures["violations"] == 7
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.02


def test_flow_figures_keep_setup_and_hold_apart(tmp_path):
    figures = flow_figures(*write_run(tmp_path, setup=0.3, hold=12.0))
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (0.3, 12.0)


def test_flow_figures_refuse_a_report_that_disagrees_with_the_metrics(tmp_path):
    with pytest.raises(LogicError):
        flow_figures(*write_run(tmp_path, drc=0, markers=2))


@pytest.mark.parametrize("name", ["5_2_route.json", "5_1_grt.json", "6_report.json"])
def test_flow_figures_refuse_a_missing_metrics_file(tmp_path, name):
    logs, reports = write_run(tmp_path)
    (logs / name).unlink()
    with pytest.raises(LogicError):
        flow_figures(logs, reports)


def test_flow_figures_refuse_a_missing_drc_report(tmp_path):
    logs, reports = write_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(LogicError):
        flow_figures(logs, reports)


@pytest.mark.parametrize("content", ["{not json", "[1, 2]", '{"finish__timing__setup__ws": "Infinity"}',
                                     '{"finish__timing__setup__ws": 1e999, "finish__timing__hold__ws": 0.1}',
                                     '{"finish__timing__hold__ws": 0.1}'])
def test_flow_figures_refuse_garbled_timing(tmp_path, content):
    logs, reports = write_run(tmp_path)
    (logs / "6_report.json").write_text(content)
    with pytest.raises(LogicError):
        flow_figures(logs, reports)
