import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POINT = "* Circuit: duiker\n.ic v(outp) = {outp}\n.ic v(xdut.xlna.sump) = 0.52\n"


def tree(root, outp, run="gain/tt", name="dc_15.ic", text=POINT):
    folder = root / run
    folder.mkdir(parents=True)
    (folder / name).write_text(text.format(outp=outp))
    return root


def compare(reference, candidate):
    return subprocess.run([sys.executable, "tools/compare_dc.py", str(reference), str(candidate)],
                          cwd=ROOT, capture_output=True, text=True)


def test_within_a_millivolt_passes(tmp_path):
    done = compare(tree(tmp_path / "old", 0.3500), tree(tmp_path / "new", 0.3509))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "| gain/tt | 1 | 0.900 | outp |" in done.stdout


def test_two_millivolts_fail_in_either_order(tmp_path):
    old, new = tree(tmp_path / "old", 0.350), tree(tmp_path / "new", 0.352)
    assert compare(old, new).returncode == 1
    assert compare(new, old).returncode == 1


def test_missing_point_fails(tmp_path):
    done = compare(tree(tmp_path / "old", 0.35), tree(tmp_path / "new", 0.35, name="dc_12.ic"))
    assert done.returncode == 1 and "file missing" in done.stdout


def test_other_nodes_fail(tmp_path):
    done = compare(tree(tmp_path / "old", 0.35), tree(tmp_path / "new", 0.35, text=".ic v(outp) = {outp}\n"))
    assert done.returncode == 1 and "other nodes" in done.stdout


def test_garbled_point_fails(tmp_path):
    done = compare(tree(tmp_path / "old", 0.35), tree(tmp_path / "new", 0.35, text=".ic v(outp) = high\n"))
    assert done.returncode == 1 and "non-numeric" in done.stdout


def test_empty_reference_fails(tmp_path):
    (tmp_path / "old").mkdir()
    assert compare(tmp_path / "old", tree(tmp_path / "new", 0.35)).returncode != 0


def test_deck_operating_points_stand_in(tmp_path):
    old = tree(tmp_path / "old", 0.3500)
    assert compare(old, tree(tmp_path / "gain", 0.3504, name="op_15.ic")).returncode == 0
    assert compare(old, tree(tmp_path / "noise", 0.3504, name="op.ic")).returncode == 0
    assert compare(old, tree(tmp_path / "far", 0.3600, name="op_dm_15.ic")).returncode == 1


def test_other_code_does_not_stand_in(tmp_path):
    done = compare(tree(tmp_path / "old", 0.35), tree(tmp_path / "new", 0.35, name="op_12.ic"))
    assert done.returncode == 1 and "file missing" in done.stdout
