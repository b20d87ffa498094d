#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from pixelboost.logic import LogicError, bench_figure  # noqa: E402

BENCH = ROOT / "rtl/bench"
MODEL = ROOT / "model/pb_model.sv"
RTL = ROOT / "rtl/pb_ctrl.sv"


def run(command, log, environment=None):
    result = subprocess.run([str(part) for part in command], cwd=ROOT, text=True, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log.write_text(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-2000:], file=sys.stderr)
        raise LogicError(f"{Path(str(command[0])).name} stopped with exit code {result.returncode}, see {log}")
    return result.stdout


def main():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    liberty = library / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    cells = [library / "verilog/primitives.v", library / "verilog/sky130_fd_sc_hd.v"]
    for path in [RTL, ROOT / "rtl/synth.tcl", MODEL, liberty, *cells]:
        if not path.is_file():
            raise LogicError(f"{path} is missing")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/ctrl")
    work.mkdir(parents=True, exist_ok=True)

    # gate netlist
    gates = work / "pb_ctrl_gates.v"
    gates.unlink(missing_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", SOURCE=str(RTL), LIBERTY=str(liberty), OUTPUT=str(gates))
    run(["yosys", "-c", ROOT / "rtl/synth.tcl"], work / "yosys.log", environment)
    if not gates.is_file():
        raise LogicError(f"yosys wrote no {gates}")

    # The cell library sets default_nettype none, so it is read after every other file.
    views = {
        "RTL": ([RTL], []),
        "gate netlist": ([gates, *cells], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    }
    benches = {
        "pb_ctrl_bench": ("failures", [BENCH / "clock_pulses.sv", BENCH / "pb_ctrl_bench.sv", MODEL]),
        "pb_ctrl_reset": ("unknowns", [BENCH / "pb_ctrl_reset.sv"]),
    }
    totals = {"failures": 0, "unknowns": 0}
    for view, (design, defines) in views.items():
        tag = view.split()[0].lower()
        for bench, (figure, sources) in benches.items():
            program = work / f"{bench}_{tag}.vvp"
            run(["iverilog", "-g2012", *defines, "-s", bench, "-o", program, *sources, *design],
                work / f"{bench}_{tag}_compile.log")
            output = run(["vvp", "-n", program], work / f"{bench}_{tag}.log")
            count = bench_figure(output, figure)
            print(f"{bench} on the {view}: {count} {figure}")
            totals[figure] += count

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        sys.exit(1)
