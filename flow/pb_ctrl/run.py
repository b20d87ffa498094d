#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from pixelboost.logic import LogicError, flow_figures  # noqa: E402


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise LogicError("FLOW_HOME does not point at the OpenROAD flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # run folder
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    work = Path(base) / "pb_ctrl"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), PDK_ROOT=pdk_root)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/pb_ctrl/config.mk'}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise LogicError(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")

    figures = flow_figures(work / "logs/sky130hd/pb_ctrl/base", work / "reports/sky130hd/pb_ctrl/base")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
