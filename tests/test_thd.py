import numpy as np
import pytest

from tests import postrun
from tests.postrun import figures
from measure import MeasureError, spectrum, wrdata
from measure.ratio import feedback_cap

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
        "lna": 0.15 * tone(time, {3: (0.005, 0.2)}) + early * 0.1,
        "lna_cm": -0.05 + 0.003 * np.sin(2 * np.pi * F0 * time) + early * 0.2,
    }


STACK = ("tail", "pairp", "pairm", "cascodep", "cascodem", "pcascodep", "pcascodem", "loadp", "loadm")


def headroom_record(time, least=None):
    """Every device 0.2 V plus a swing, and one device dipping to its least in the last periods."""
    early = (time > 1 / F0) & (time < 5 / F0)
    record = {"time": time}
    for index, name in enumerate(STACK):
        record[name] = 0.2 + 0.05 * np.sin(2 * np.pi * F0 * time + index) - early * 0.3
    for name, value in (least or {}).items():
        record[name] = value + 0.1 * (1 - np.cos(2 * np.pi * F0 * time))
    return record


def dc_path_record(time, second=0.005, third=0.01, code=12):
    """Harmonic current that adds the given shares of distortion through C_f of the code."""
    across = 0.2 * np.sin(2 * np.pi * F0 * time)
    signal = 2 * np.pi * F0 * feedback_cap(code) * 0.2
    phase = 2 * np.pi * F0 * time
    current = 2 * second * signal * np.sin(2 * phase + 0.4) + 3 * third * signal * np.sin(3 * phase - 1.0) + 1e-9
    return {"time": time, "dc_path": current, "across_cf": across}


def write_records(folder, time, least=None):
    wrdata.write(folder / "thd.txt", thd_record(time))
    wrdata.write(folder / "headroom.txt", headroom_record(time, least))
    wrdata.write(folder / "dc_path.txt", dc_path_record(time))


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
    write_records(tmp_path, uneven_time(10.37), least={"cascodem": 0.03})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = {"thd_pct": 1.0, "lna_thd_pct": 0.5, "bb_thd_pct": 2.0, "cm_excursion_mv": 8.0, "cm_error_mv": -50.0,
                "lna_headroom_mv": 30.0, "headroom_cascodem_mv": 30.0, "dc_path_thd_pct": np.hypot(0.5, 1.0), "node_error_mv": 0.3}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=0.02), name
    assert values["headroom_tail_mv"] == pytest.approx(150.0, abs=0.5)
    assert len(values) == len(expected) + len(STACK) - 1


@pytest.mark.parametrize("first, second", [("pairp", "loadm"), ("loadm", "pairp")])
def test_post_thd_picks_least_headroom_in_both_orders(tmp_path, first, second):
    write_records(tmp_path, uneven_time(10.37), least={first: 0.04, second: -0.02})
    values = figures(run_post(tmp_path).stdout)
    assert values["lna_headroom_mv"] == pytest.approx(-20.0, abs=0.02)
    assert values[f"headroom_{first}_mv"] == pytest.approx(40.0, abs=0.02)


def test_dc_path_share_follows_the_feedback_capacitor(tmp_path):
    time = uneven_time(10.37)
    record = dc_path_record(time, second=0.0, third=0.01)
    args = (record["time"], record["dc_path"], record["across_cf"])
    assert spectrum.injected_thd_pct(*args, feedback_cap(12)) == pytest.approx(1.0, abs=0.005)
    assert spectrum.injected_thd_pct(*args, feedback_cap(15)) == pytest.approx(2.0, abs=0.01)
    write_records(tmp_path, time)
    assert figures(run_post(tmp_path, "--code", "15").stdout)["dc_path_thd_pct"] == pytest.approx(2 * np.hypot(0.5, 1.0), abs=0.02)
    with pytest.raises(MeasureError, match="no fundamental"):
        spectrum.injected_thd_pct(record["time"], record["dc_path"], 0 * time, feedback_cap(12))


def test_post_thd_options(tmp_path):
    time = uneven_time(20.5) * F0 / 1e6
    record = {"time": time, "vd": tone(time, {3: (0.01, 0.0)}, 1e6), "bb": tone(time, {}, 1e6), "cm": 0 * time,
              "lna": tone(time, {}, 1e6), "lna_cm": 0 * time}
    wrdata.write(tmp_path / "thd.txt", record)
    margins = {"time": time, **{name: 0.1 + 0 * time for name in STACK}}
    wrdata.write(tmp_path / "headroom.txt", margins)
    across = np.sin(2 * np.pi * 1e6 * time)
    wrdata.write(tmp_path / "dc_path.txt", {"time": time, "dc_path": 1e-9 * across**2, "across_cf": across})
    result = run_post(tmp_path, "--f0", "1e6", "--cycles", "16")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_pct"] == pytest.approx(1.0, abs=0.01)


def test_post_thd_fails_on_missing_headroom_or_dc_path(tmp_path):
    write_records(tmp_path, uneven_time(10.37))
    (tmp_path / "headroom.txt").unlink()
    postrun.assert_refused(run_post(tmp_path), "headroom.txt")
    write_records(tmp_path, uneven_time(10.37))
    (tmp_path / "dc_path.txt").unlink()
    postrun.assert_refused(run_post(tmp_path), "dc_path.txt")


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
    write_records(tmp_path, uneven_time(10.37))
    path = tmp_path / "thd.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    postrun.assert_refused(result, "line 501")
