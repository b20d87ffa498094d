import os
from pathlib import Path

# subprocess runs of the package find it as the sign-off tool's post command does
PACKAGE = str(Path(__file__).resolve().parents[1] / "python")
os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [PACKAGE, os.environ.get("PYTHONPATH")]))
