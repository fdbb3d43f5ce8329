import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SETTLED = ROOT / "tests" / "cases" / "op_settled.ic"

# what ngspice writes when the operating point is found directly
CLEAN_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"


def run_post(script, folder, *options, log=CLEAN_LOG, operating_point=SETTLED):
    """Run measure/SCRIPT on FOLDER as signoff does, after writing its run.log and op.ic (none when None)."""
    if log is not None:
        (Path(folder) / "run.log").write_text(log)
    if operating_point is not None:
        (Path(folder) / "op.ic").write_text(Path(operating_point).read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, f"measure/{script}", *options], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def assert_refused(result, reason=""):
    """A post script that can't measure exits non-zero, prints no figure and says why."""
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr
