import pytest

from measure import MeasureError, oplog
from tests import postrun

FALLBACK_LOG = (
    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
    "Note: Transient op started\nNote: Transient op finished successfully\n"
)


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text(postrun.CLEAN_LOG)
    assert oplog.check(tmp_path) == 0


def test_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text(postrun.CLEAN_LOG + FALLBACK_LOG)
    with pytest.raises(MeasureError, match="not converged"):
        oplog.check(tmp_path)


def test_source_stepping_that_converges_passes(tmp_path):
    stepped = "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    (tmp_path / "run.log").write_text(postrun.CLEAN_LOG + stepped)
    assert oplog.check(tmp_path) == 0


def test_missing_and_empty_logs_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        oplog.check(tmp_path)
    (tmp_path / "run.log").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        oplog.check(tmp_path)


def test_post_op_prints_only_on_a_clean_log(tmp_path):
    result = postrun.run_post("post_op.py", tmp_path)
    assert result.returncode == 0
    assert postrun.figures(result.stdout) == pytest.approx({"op_fallbacks": 0.0, "node_error_mv": 0.3}, abs=1e-6)
    result = postrun.run_post("post_op.py", tmp_path, log=FALLBACK_LOG)
    postrun.assert_refused(result, "not converged")


def test_every_post_refuses_a_fallback(tmp_path):
    result = postrun.run_post("post_gain.py", tmp_path, log=FALLBACK_LOG)
    postrun.assert_refused(result)


def test_every_post_needs_a_recorded_operating_point(tmp_path):
    result = postrun.run_post("post_thd.py", tmp_path, operating_point=None)
    postrun.assert_refused(result, "no operating point recorded")


def test_every_post_refuses_an_asserted_reset(tmp_path):
    asserted = tmp_path / "asserted.ic"
    asserted.write_text(postrun.SETTLED.read_text().replace("v(xdut.por) = 1.2e-09", "v(xdut.por) = 1.07"))
    result = postrun.run_post("post_op.py", tmp_path, operating_point=asserted)
    postrun.assert_refused(result, "reset still asserted")
