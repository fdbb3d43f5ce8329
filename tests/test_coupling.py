import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import coupling  # noqa: E402


def figure(case):
    result = subprocess.run([sys.executable, "layout/coupling.py", str(CASES / case)], cwd=ROOT,
                            capture_output=True, text=True)
    return result


# Input units carry 0.4 fF of fringe each, so the one fixed unit's 0.5 fF to out leaves 0.1 fF.
# Selected bit 0: sum and top0 against park, 0.2 + 0.3 + 0.1 + (0.4 - 0.4) = 0.6 fF.
# Parked bit 0: sum against park and top0, 0.2 + 0.05 + 0.1 = 0.35 fF.
def test_worst_code_with_the_bit_selected():
    wiring, units = coupling.read(CASES / "coupling_selected.spice")
    assert coupling.coupling(wiring, units, 14) == pytest.approx(0.6e-15, abs=1e-19)
    assert coupling.coupling(wiring, units, 15) == pytest.approx(0.35e-15, abs=1e-19)
    result = figure("coupling_selected.spice")
    assert result.returncode == 0
    assert "coupling_ff = 0.6000" in result.stdout


def test_worst_code_with_the_bit_parked():
    wiring, units = coupling.read(CASES / "coupling_parked.spice")
    assert coupling.coupling(wiring, units, 15) == pytest.approx(0.8e-15, abs=1e-19)
    assert coupling.coupling(wiring, units, 14) == pytest.approx(0.35e-15, abs=1e-19)
    assert "coupling_ff = 0.8000" in figure("coupling_parked.spice").stdout


@pytest.mark.parametrize("case", ["coupling_garbled.spice", "coupling_no_input.spice", "no_such_netlist.spice"])
def test_bad_netlist_fails(case):
    result = figure(case)
    assert result.returncode != 0
    assert "coupling_ff" not in result.stdout


# Feedback units with 0.3 fF less fringe than the input units move the ratio the other way: with
# bit 0 selected, 0.2 + 0.02 + (0.1 + 0.1 - 0.8) = -0.38 fF, and with it parked 0.2 + 0.05 - 0.3
# = -0.05 fF. The figure is the larger magnitude.
def test_negative_coupling_counts_by_magnitude():
    wiring, units = coupling.read(CASES / "coupling_short_fringe.spice")
    assert coupling.coupling(wiring, units, 14) == pytest.approx(-0.38e-15, abs=1e-19)
    assert coupling.coupling(wiring, units, 15) == pytest.approx(-0.05e-15, abs=1e-19)
    assert "coupling_ff = 0.3800" in figure("coupling_short_fringe.spice").stdout
