import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests import postrun
from tests.postrun import figures
from measure import MeasureError, startup, wrdata
from measure.ratio import ratio_db

ROOT = Path(__file__).resolve().parents[1]
F0 = 300e3
SUPPLY_GOOD = 0.9e-6


def uneven_time(stop=150e-6, points=6000, seed=4):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.r_[0.0, np.cumsum(steps)] * stop / np.sum(steps)


def step_reference(time, delay=5e-6, tau=2e-6, final=0.8):
    return np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 0.0)


def startup_record(code=12, on=50.5e-6, gap=None, error_db=0.0):
    time = uneven_time()
    source = 1e-3 * np.sin(2 * np.pi * F0 * time)
    envelope = (time >= on).astype(float)
    if gap:
        envelope[(time > gap[0]) & (time < gap[1])] = 0
    gain = 10 ** ((ratio_db(code) + error_db) / 20)
    return {
        "time": time,
        "vdd": 1.2 * np.clip(time / 1e-6, 0, 1),
        "ref": step_reference(time),
        "src": source,
        "out": 5e-3 + gain * envelope * source,
    }


def run_post(folder, *options):
    return postrun.run_post("post_startup.py", folder, *options)



# SUPPLY AND REFERENCE

def test_supply_reaches_ninety_percent():
    time = uneven_time()
    assert startup.supply_good(time, 1.2 * np.clip(time / 1e-6, 0, 1)) == pytest.approx(SUPPLY_GOOD, abs=1e-9)


def test_step_reference_settles_at_known_time():
    time = uneven_time()
    settled = startup.reference_settled(time, step_reference(time), SUPPLY_GOOD)
    assert settled == pytest.approx(5e-6 + 2e-6 * np.log(20), abs=10e-9)


def test_falling_reference_settles_at_known_time():
    time = uneven_time()
    falling = 2.0 - step_reference(time, final=1.0)
    settled = startup.reference_settled(time, falling, SUPPLY_GOOD)
    assert settled == pytest.approx(5e-6 + 2e-6 * np.log(1 / 0.05), abs=10e-9)


def test_reference_settled_before_supply_counts_as_zero():
    time = uneven_time()
    early = step_reference(time, delay=0.2e-6, tau=0.1e-6)
    assert startup.reference_settled(time, early, SUPPLY_GOOD) == SUPPLY_GOOD


def test_oscillating_reference_fails():
    time = uneven_time()
    oscillating = step_reference(time) + 0.2 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="reference"):
        startup.reference_settled(time, oscillating, SUPPLY_GOOD)


# READY

def test_ready_at_first_whole_period_after_the_gain_appears():
    data = startup_record()
    start = startup.ready(data["time"], data["src"], data["out"], ratio_db(12))
    assert start == pytest.approx(16 / F0, abs=1e-12)


def test_a_later_bad_period_moves_ready():
    data = startup_record(gap=(80.5e-6, 82e-6))
    start = startup.ready(data["time"], data["src"], data["out"], ratio_db(12))
    assert start == pytest.approx(25 / F0, abs=1e-12)


def test_gain_error_inside_tolerance_is_ready():
    data = startup_record(error_db=-0.4)
    start = startup.ready(data["time"], data["src"], data["out"], ratio_db(12))
    assert start == pytest.approx(16 / F0, abs=1e-12)


def test_never_settling_output_fails():
    data = startup_record(error_db=0.6)
    with pytest.raises(MeasureError, match="never settles"):
        startup.ready(data["time"], data["src"], data["out"], ratio_db(12))


# POST SCRIPT

def test_post_startup_prints_figures(tmp_path):
    wrdata.write(tmp_path / "startup.txt", startup_record())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["start_us"] == pytest.approx(5 + 2 * np.log(20) - 0.9, abs=0.02)
    assert values["ready_us"] == pytest.approx(16 / F0 * 1e6 - 0.9, abs=0.02)


@pytest.mark.parametrize("order", [("fast.txt", "slow.txt"), ("slow.txt", "fast.txt")])
def test_post_startup_prints_the_worse_ramp_in_either_order(tmp_path, order):
    wrdata.write(tmp_path / "fast.txt", startup_record())
    wrdata.write(tmp_path / "slow.txt", startup_record(on=80.5e-6))
    result = run_post(tmp_path, *order)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ready_us"] == pytest.approx(25 / F0 * 1e6 - 0.9, abs=0.02)


def test_post_startup_fails_when_one_ramp_is_missing(tmp_path):
    wrdata.write(tmp_path / "fast.txt", startup_record())
    result = run_post(tmp_path, "fast.txt", "slow.txt")
    postrun.assert_refused(result)


def test_post_startup_code_option(tmp_path):
    wrdata.write(tmp_path / "startup.txt", startup_record(code=15))
    assert "ready_us" not in figures(run_post(tmp_path).stdout)
    result = run_post(tmp_path, "--code", "15")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ready_us"] == pytest.approx(16 / F0 * 1e6 - 0.9, abs=0.02)


def test_post_startup_leaves_out_ready_when_output_never_settles(tmp_path):
    wrdata.write(tmp_path / "fast.txt", startup_record())
    wrdata.write(tmp_path / "slow.txt", startup_record(on=200e-6))
    result = run_post(tmp_path, "fast.txt", "slow.txt")
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"start_us"}
    assert "slow.txt: output never settles" in result.stderr


def test_post_startup_fails_on_missing_column(tmp_path):
    data = startup_record()
    del data["ref"]
    wrdata.write(tmp_path / "startup.txt", data)
    result = run_post(tmp_path)
    postrun.assert_refused(result, "columns")


def test_post_startup_fails_on_empty_file(tmp_path):
    (tmp_path / "startup.txt").write_text("")
    result = run_post(tmp_path)
    postrun.assert_refused(result, "empty")


def test_post_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "measure/post_startup.py"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    postrun.assert_refused(result, "SIGNOFF_DIR")
