import numpy as np
import pytest

from tests import postrun
from tests.postrun import figures
from measure import MeasureError, spectrum, wrdata

F0 = 300e3


def uneven_time(periods, per_period=400, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(periods * per_period))
    time = np.r_[0.0, np.cumsum(steps)]
    return time * periods / F0 / time[-1]


def tone(time, harmonics, f0=F0):
    """Sine of amplitude 1 plus harmonic k of amplitude a and phase p for every k: (a, p)."""
    phase = 2 * np.pi * f0 * time
    signal = np.sin(phase)
    for k, (amplitude, offset) in harmonics.items():
        signal += amplitude * np.sin(k * phase + offset)
    return signal


def thd_record(time):
    # a distortion burst and a CM step end before the last four periods, so they must not count
    early = (time > 1 / F0) & (time < 5 / F0)
    return {
        "time": time,
        "vd": 0.3 * (tone(time, {3: (0.01, 0.7)}) + early * 0.2 * np.sin(2 * np.pi * 2 * F0 * time)),
        "bb": 0.05 * tone(time, {2: (0.012, 1.1), 5: (0.016, -0.4)}),
        "cm": 0.6 + 0.004 * np.sin(2 * np.pi * 2 * F0 * time + 0.3) + early * 0.05,
    }


def run_post(folder, *options):
    return postrun.run_post("post_thd.py", folder, *options)



# MEASUREMENT

def test_third_harmonic_gives_its_thd():
    time = uneven_time(10.37)
    assert spectrum.thd_pct(time, tone(time, {3: (0.01, 0.7)})) == pytest.approx(1.0, abs=0.01)


def test_harmonics_two_to_five_add_in_power():
    time = uneven_time(10.37)
    signal = tone(time, {2: (0.006, 0.0), 4: (0.008, 1.0), 5: (0.0, 0.0), 6: (0.05, 0.0)})
    assert spectrum.thd_pct(time, signal) == pytest.approx(1.0, abs=0.01)


def test_dc_offset_and_amplitude_do_not_matter():
    time = uneven_time(6.2)
    signal = 0.6 + 0.02 * tone(time, {3: (0.01, 0.7)})
    assert spectrum.thd_pct(time, signal) == pytest.approx(1.0, abs=0.01)


def test_window_is_the_last_whole_periods():
    time = uneven_time(10.37)
    record = thd_record(time)
    assert spectrum.thd_pct(time, record["vd"]) == pytest.approx(1.0, abs=0.01)
    assert spectrum.peak_to_peak(time, record["cm"]) == pytest.approx(0.008, rel=0.01)


def test_short_record_fails():
    time = uneven_time(3.5)
    with pytest.raises(MeasureError, match="shorter"):
        spectrum.thd_pct(time, tone(time, {}))


def test_sparse_record_fails():
    time = uneven_time(10, per_period=8)
    with pytest.raises(MeasureError, match="samples"):
        spectrum.thd_pct(time, tone(time, {}))


# POST SCRIPT

def test_post_thd_prints_figures(tmp_path):
    wrdata.write(tmp_path / "thd.txt", thd_record(uneven_time(10.37)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == pytest.approx({"thd_pct": 1.0, "bb_thd_pct": 2.0, "cm_excursion_mv": 8.0, "node_error_mv": 0.3}, abs=0.01)


def test_post_thd_options(tmp_path):
    time = uneven_time(20.5) * F0 / 1e6
    record = {"time": time, "vd": tone(time, {3: (0.01, 0.0)}, 1e6), "bb": tone(time, {}, 1e6), "cm": 0 * time}
    wrdata.write(tmp_path / "thd.txt", record)
    result = run_post(tmp_path, "--f0", "1e6", "--cycles", "16")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_pct"] == pytest.approx(1.0, abs=0.01)


def test_post_thd_fails_on_missing_column(tmp_path):
    record = thd_record(uneven_time(10.37))
    del record["cm"]
    wrdata.write(tmp_path / "thd.txt", record)
    result = run_post(tmp_path)
    postrun.assert_refused(result, "columns")


def test_post_thd_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    postrun.assert_refused(result, "thd.txt")


def test_post_thd_fails_on_garbled_line(tmp_path):
    wrdata.write(tmp_path / "thd.txt", thd_record(uneven_time(10.37)))
    path = tmp_path / "thd.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    postrun.assert_refused(result, "line 501")
