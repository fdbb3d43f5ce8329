import numpy as np
import pytest

from tests import postrun
from tests.postrun import figures
from measure import MeasureError, burst, wrdata
from measure.ratio import ratio_db

F0 = 300e3


def echo(time, start=5e-6, amplitude=10e-3):
    """Hamming-windowed five-period burst."""
    local = time - start
    inside = (local >= 0) & (local <= 5 / F0)
    window = 0.54 - 0.46 * np.cos(2 * np.pi * local * F0 / 5)
    return inside * amplitude * window * np.sin(2 * np.pi * F0 * local)


def echo_slope(time, start=5e-6, amplitude=10e-3):
    local = time - start
    inside = (local >= 0) & (local <= 5 / F0)
    window = 0.54 - 0.46 * np.cos(2 * np.pi * local * F0 / 5)
    window_slope = 0.46 * 2 * np.pi * F0 / 5 * np.sin(2 * np.pi * local * F0 / 5)
    phase = 2 * np.pi * F0 * local
    return inside * amplitude * (window_slope * np.sin(phase) + window * 2 * np.pi * F0 * np.cos(phase))


def record(gain_db, delay=0.7e-6, points=8000, seed=2):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    time = np.r_[0.0, np.cumsum(steps)] * 40e-6 / np.sum(steps)
    return {"time": time, "src": echo(time), "out": 10 ** (gain_db / 20) * echo(time - delay)}


def run_post(folder, *options):
    return postrun.run_post("post_chain.py", folder, *options)



@pytest.mark.parametrize("gain_db", [20.0, -6.0])
def test_burst_through_known_gain(gain_db):
    data = record(gain_db)
    assert burst.burst_gain_db(data["time"], data["src"], data["out"]) == pytest.approx(gain_db, abs=0.01)


def test_gain_is_taken_at_300khz():
    # out = 10 (src + tau dsrc/dt) has |H| = 10 sqrt(2) at 300 kHz
    data = record(0.0)
    tau = 1 / (2 * np.pi * F0)
    output = 10 * (echo(data["time"]) + tau * echo_slope(data["time"]))
    expected = 20 * np.log10(10 * np.sqrt(2))
    assert burst.burst_gain_db(data["time"], data["src"], output) == pytest.approx(expected, abs=0.01)


def test_inverted_output_has_the_same_gain():
    data = record(20.0)
    assert burst.burst_gain_db(data["time"], data["src"], -data["out"]) == pytest.approx(20.0, abs=0.01)


def test_fourier_component_of_a_whole_tone():
    time = np.linspace(0, 10 / F0, 5001)
    component = burst.fourier_component(time, 2 * np.cos(2 * np.pi * F0 * time), F0)
    assert component == pytest.approx(10 / F0, rel=1e-4)


def test_silent_source_fails():
    data = record(20.0)
    with pytest.raises(MeasureError, match="source"):
        burst.burst_gain_db(data["time"], 0 * data["src"], data["out"])


def test_sparse_record_fails():
    data = record(20.0, points=100)
    with pytest.raises(MeasureError, match="too few"):
        burst.burst_gain_db(data["time"], data["src"], data["out"])


def test_post_chain_default_code(tmp_path):
    wrdata.write(tmp_path / "chain.txt", record(ratio_db(12) + 0.2))
    wrdata.write(tmp_path / "chain_30mv.txt", record(ratio_db(12) - 0.4))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_db"] == pytest.approx(20.99, abs=0.01)
    assert values["err_db"] == pytest.approx(0.2, abs=0.01)
    assert values["gain_30mv_db"] == pytest.approx(20.39, abs=0.01)
    assert values["err_30mv_db"] == pytest.approx(0.4, abs=0.01)


def test_post_chain_needs_the_30mv_run(tmp_path):
    wrdata.write(tmp_path / "chain.txt", record(ratio_db(12)))
    postrun.assert_refused(run_post(tmp_path), "chain_30mv.txt")


def test_post_chain_other_code_low_gain(tmp_path):
    wrdata.write(tmp_path / "chain.txt", record(ratio_db(15) - 0.3))
    wrdata.write(tmp_path / "chain_30mv.txt", record(ratio_db(15) - 0.3))
    result = run_post(tmp_path, "--code", "15")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["err_db"] == pytest.approx(0.3, abs=0.01)


def test_post_chain_fails_on_nan(tmp_path):
    data = record(20.0)
    data["out"][100] = np.nan
    wrdata.write(tmp_path / "chain.txt", data)
    result = run_post(tmp_path)
    postrun.assert_refused(result, "NaN")


def test_post_chain_fails_on_swapped_columns(tmp_path):
    data = record(20.0)
    wrdata.write(tmp_path / "chain.txt", {"time": data["time"], "out": data["out"], "src": data["src"]})
    result = run_post(tmp_path)
    postrun.assert_refused(result)
