import math

import numpy as np
import pytest

from tests import postrun
from tests.postrun import figures
from measure import MeasureError, step, wrdata

STEP_AT = 20e-6


def uneven_time(stop=200e-6, points=4000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.r_[0.0, np.cumsum(steps)] * stop / np.sum(steps)


def second_order(time, damping, size, start=1.0, natural=2 * math.pi * 40e3):
    """Step of SIZE at STEP_AT through a second-order low pass of the given damping."""
    t = np.clip(time - STEP_AT, 0, None)
    damped = natural * math.sqrt(1 - damping**2)
    shape = 1 - np.exp(-damping * natural * t) * (np.cos(damped * t) + damping / math.sqrt(1 - damping**2) * np.sin(damped * t))
    return start + size * shape


def known_overshoot(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


@pytest.mark.parametrize("size", [3e-3, -3e-3])
@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_overshoot_of_second_order_step(damping, size):
    time = uneven_time()
    percent, change = step.overshoot(time, second_order(time, damping, size), STEP_AT)
    assert percent == pytest.approx(known_overshoot(damping), abs=0.3)
    assert change == pytest.approx(size, rel=1e-3)


def test_overdamped_step_has_none():
    time = uneven_time()
    percent, _ = step.overshoot(time, second_order(time, 0.999, 1e-3), STEP_AT)
    assert percent < 0.1


@pytest.mark.parametrize("at", [-1e-6, 250e-6])
def test_step_outside_record_fails(at):
    time = uneven_time()
    with pytest.raises(MeasureError):
        step.overshoot(time, second_order(time, 0.5, 1e-3), at)


def test_flat_record_fails():
    time = uneven_time()
    with pytest.raises(MeasureError):
        step.overshoot(time, np.full_like(time, 1.05), STEP_AT)


def test_post_clamp_reads_record(tmp_path):
    time = uneven_time()
    wrdata.write(tmp_path / "clamp_step.txt", {"time": time, "vctls": second_order(time, 0.5, 2e-3, start=1.06)})
    result = postrun.run_post("post_clamp.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["overshoot_pct"] == pytest.approx(known_overshoot(0.5), abs=0.3)
    assert values["step_mv"] == pytest.approx(2.0, rel=1e-3)


def test_post_clamp_refuses_clamp_at_rest(tmp_path):
    time = uneven_time()
    wrdata.write(tmp_path / "clamp_step.txt", {"time": time, "vctls": second_order(time, 0.5, 2e-5, start=1.06)})
    postrun.assert_refused(postrun.run_post("post_clamp.py", tmp_path), "does not act")


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "header_only.txt"])
def test_post_clamp_refuses_bad_record(tmp_path, case):
    (tmp_path / "clamp_step.txt").write_text((postrun.ROOT / "tests" / "cases" / case).read_text())
    postrun.assert_refused(postrun.run_post("post_clamp.py", tmp_path))


def test_post_clamp_refuses_missing_record(tmp_path):
    postrun.assert_refused(postrun.run_post("post_clamp.py", tmp_path), "missing")
