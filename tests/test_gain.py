import numpy as np
import pytest

from tests import postrun
from tests.postrun import figures
from measure import MeasureError, gain, wrdata
from measure.ratio import CODES, ratio_db
from tests.test_stability import first_order, probe_runs

FREQUENCY = np.logspace(1, 9, 161)


def bandpass(gain_db, lower_hz, upper_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return 10 ** (gain_db / 20) * (s / lower_hz) / (1 + s / lower_hz) / (1 + s / upper_hz)


def run_post(folder):
    return postrun.run_post("post_gain.py", folder)



def loop_gm(code):
    return 2e-3 if code == 5 else 1e-3


def write_loops(folder):
    point = np.array([300e3])
    for code in CODES:
        admittance, _ = first_order(gm=loop_gm(code))
        v1, i1, v2, i2 = probe_runs(admittance, point)
        wrdata.write(folder / f"loop_{code:02d}.txt", {"frequency": point, "v1": v1, "i1": i1, "v2": v2, "i2": i2})


def write_codes(folder, offsets=None, lowers=None):
    write_loops(folder)
    for code in CODES:
        offset = (offsets or {}).get(code, 0.0)
        lower = (lowers or {}).get(code, 2e3)
        h = bandpass(ratio_db(code) + offset, lower, 5e6)
        wrdata.write(folder / f"gain_{code:02d}.txt", {"frequency": FREQUENCY, "h": h})


# SINGLE RESPONSE

def test_band_edges_of_known_poles():
    result = gain.response(FREQUENCY, bandpass(20.0, 2e3, 10e6))
    assert result.gain_db == pytest.approx(20.0, abs=0.01)
    assert result.lower_hz == pytest.approx(2e3, rel=0.01)
    assert result.upper_hz == pytest.approx(10e6, rel=0.01)


def test_edges_follow_the_300khz_gain_not_the_peak():
    # a resonance near 1 MHz (Q = 2) must not move the reference
    def peaked(frequency):
        ratio = frequency / 1e6
        return bandpass(0.0, 1e3, 1e9, frequency) / (1 - ratio**2 + 0.5j * ratio)

    result = gain.response(FREQUENCY, peaked(FREQUENCY))
    assert result.gain_db == pytest.approx(20 * np.log10(abs(peaked(3e5))), abs=0.01)
    assert result.upper_hz > 1e6


def test_missing_edges_are_none():
    narrow = FREQUENCY[(FREQUENCY > 1e5) & (FREQUENCY < 1e6)]
    result = gain.response(narrow, bandpass(10.0, 2e3, 10e6, narrow))
    assert result.lower_hz is None and result.upper_hz is None


def test_300khz_outside_sweep_fails():
    high = FREQUENCY[FREQUENCY > 1e6]
    with pytest.raises(MeasureError, match="outside"):
        gain.response(high, bandpass(10.0, 2e3, 10e6, high))


# SUMMARY OVER CODES

@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_gain_error_in_both_orders(first, second):
    responses = {code: gain.Response(ratio_db(code), 2e3, 5e6) for code in CODES}
    responses[3] = gain.Response(ratio_db(3) + first, 2e3, 5e6)
    responses[10] = gain.Response(ratio_db(10) + second, 2e3, 5e6)
    result = gain.summary(responses)
    assert result["err_db"] == pytest.approx(0.4)
    assert result["err_code"] == (10 if abs(second) > abs(first) else 3)


@pytest.mark.parametrize("first, second", [(9e3, 4e3), (4e3, 9e3)])
def test_highest_lower_edge_in_both_orders(first, second):
    responses = {code: gain.Response(ratio_db(code), 2e3, 5e6) for code in CODES}
    responses[2] = gain.Response(ratio_db(2), first, 5e6)
    responses[13] = gain.Response(ratio_db(13), second, 5e6)
    assert gain.summary(responses)["flow_khz"] == pytest.approx(9.0)


def test_summary_needs_every_code():
    responses = {code: gain.Response(ratio_db(code), 2e3, 5e6) for code in CODES if code != 7}
    with pytest.raises(MeasureError, match="7"):
        gain.summary(responses)


# POST SCRIPT

def test_post_gain_prints_figures(tmp_path):
    write_codes(tmp_path, offsets={4: 0.2, 11: -0.35}, lowers={0: 6e3, 9: 12e3})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    shape_db = 20 * np.log10(abs(bandpass(0.0, 2e3, 5e6, 3e5)))
    assert values["err_db"] == pytest.approx(0.35 - shape_db, abs=0.005)
    assert values["err_code"] == 11
    assert values["top_db"] == pytest.approx(26.81, abs=0.03)
    assert values["bottom_db"] == pytest.approx(11.25, abs=0.03)
    assert values["bw_mhz"] == pytest.approx(5.0, rel=0.01)
    assert values["flow_khz"] == pytest.approx(12.0, rel=0.01)
    assert values["gain_12_db"] == pytest.approx(20.79, abs=0.02)
    assert values["excess_11_db"] == pytest.approx(-0.35 + shape_db, abs=0.005)
    assert values["excess_04_db"] == pytest.approx(0.2 + shape_db, abs=0.005)
    assert len(values) == 6 + 4 * 16 + 1
    assert values["node_error_mv"] == pytest.approx(0.3, abs=1e-6)


def test_post_gain_prints_loop_gain_at_300khz(tmp_path):
    write_codes(tmp_path)
    values = figures(run_post(tmp_path).stdout)
    for code in (0, 5):
        _, exact = first_order(gm=loop_gm(code))
        expected = exact(2j * np.pi * 300e3)
        assert values[f"loop_{code:02d}_mag"] == pytest.approx(abs(expected), rel=1e-3)
        assert values[f"loop_{code:02d}_deg"] == pytest.approx(np.degrees(np.angle(expected)), abs=0.05)
    assert values["loop_05_mag"] == pytest.approx(2 * values["loop_00_mag"], rel=1e-3)


def test_post_gain_fails_on_missing_or_wrong_loop_file(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "loop_09.txt").unlink()
    postrun.assert_refused(run_post(tmp_path), "loop_09.txt")
    point = np.array([1e6])
    v1, i1, v2, i2 = probe_runs(first_order()[0], point)
    wrdata.write(tmp_path / "loop_09.txt", {"frequency": point, "v1": v1, "i1": i1, "v2": v2, "i2": i2})
    postrun.assert_refused(run_post(tmp_path), "one point at 300000 Hz")


def test_post_gain_fails_on_missing_file(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "gain_07.txt").unlink()
    result = run_post(tmp_path)
    postrun.assert_refused(result)
    assert "gain_07.txt" in result.stderr and len(result.stderr.splitlines()) == 1


def test_post_gain_fails_on_nan(tmp_path):
    write_codes(tmp_path)
    path = tmp_path / "gain_15.txt"
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[1] = "nan"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    postrun.assert_refused(result, "NaN")


def test_post_gain_fails_without_lower_edge(tmp_path):
    write_codes(tmp_path, lowers={5: 5.0})
    result = run_post(tmp_path)
    postrun.assert_refused(result, "lower")
