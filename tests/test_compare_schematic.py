import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "compare_schematic.sh"


def run(tree):
    return subprocess.run(["bash", str(SCRIPT), "HEAD", "lshift"], cwd=tree, capture_output=True, text=True, timeout=120)


@pytest.fixture
def tree(tmp_path):
    """A repository holding lshift's sheet as its only commit."""
    (tmp_path / "xschem").mkdir()
    shutil.copy(ROOT / "xschem" / "lshift.sch", tmp_path / "xschem")
    for command in (["git", "init", "-q"], ["git", "add", "."],
                    ["git", "-c", "user.name=test", "-c", "user.email=test@invalid", "commit", "-qm", "sheet"]):
        subprocess.run(command, cwd=tmp_path, check=True)
    return tmp_path


def working_netlist(tree, edit=None):
    """The base netlist as the working tree's, changed by edit."""
    first = run(tree)
    assert first.returncode == 1 and "no netlist" in first.stdout
    base = (tree / "build" / "compare" / "base" / "lshift.spice").read_text()
    target = tree / "build" / "xschem" / "lshift.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(edit(base) if edit else base)


def test_same_sheet_matches(tree):
    working_netlist(tree)
    result = run(tree)
    assert result.returncode == 0, result.stdout
    assert "lshift: match" in result.stdout


def test_changed_width_is_found(tree):
    working_netlist(tree, lambda text: text.replace("w=2u l=1u", "w=4u l=1u", 1))
    result = run(tree)
    assert result.returncode == 1
    assert "DIFFERENT devices" in result.stdout


def test_swapped_connection_is_found(tree):
    def swap(text):
        lines = text.splitlines()
        index = next(number for number, line in enumerate(lines) if line.startswith("XM1 "))
        words = lines[index].split()
        words[2], words[3] = words[3], words[2]  # gate and source
        lines[index] = " ".join(words)
        return "\n".join(lines) + "\n"

    working_netlist(tree, swap)
    result = run(tree)
    assert result.returncode == 1
    assert "lshift: DIFFERENT (HEAD" in result.stdout


def test_missing_cell_at_base_fails(tree):
    result = subprocess.run(["bash", str(SCRIPT), "HEAD", "nocell"], cwd=tree, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no schematic at HEAD" in result.stdout
