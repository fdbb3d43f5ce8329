import numpy as np
import pytest
from scipy.optimize import brentq

from tests import postrun
from tests.postrun import figures
from measure import MeasureError, loop, wrdata
from measure.ratio import CODES

FREQUENCY = np.logspace(2, 11, 271)
X, Y = 0, 1


# NODAL MODEL WITH THE PROBE

def probe_runs(admittance, frequency=FREQUENCY):
    """v(x) and i(Vi) of both runs, with Vi y x and Ii 0 x added to the nodal matrix admittance(s)."""
    runs = np.empty((4, frequency.size), complex)
    for index, f in enumerate(frequency):
        nodal = admittance(2j * np.pi * f)
        size = nodal.shape[0]
        matrix = np.zeros((size + 1, size + 1), complex)
        matrix[:size, :size] = nodal
        branch = size
        matrix[Y, branch] += 1      # i(Vi) leaves y into the source
        matrix[X, branch] -= 1      # and enters x
        matrix[branch, Y] = 1
        matrix[branch, X] = -1
        voltage_run = np.zeros(size + 1, complex)
        voltage_run[branch] = 1
        current_run = np.zeros(size + 1, complex)
        current_run[X] = 1
        first, second = np.linalg.solve(matrix, np.column_stack([voltage_run, current_run])).T
        runs[:, index] = first[X], first[branch], second[X], second[branch]
    return runs


def stamp(nodal, a, b, value):
    nodal[a, a] += value
    nodal[b, b] += value
    nodal[a, b] -= value
    nodal[b, a] -= value


def first_order(gm=1e-3, output_resistance=1e6, output_cap=1e-12, load_cap=0.5e-12):
    """Inverting transconductor from y into x, loaded at y."""
    def admittance(s):
        nodal = np.zeros((2, 2), complex)
        nodal[X, X] += 1 / output_resistance + s * output_cap
        nodal[Y, Y] += s * load_cap
        nodal[X, Y] += gm
        return nodal

    def exact(s):
        return gm / (1 / output_resistance + s * (output_cap + load_cap))

    return admittance, exact


def two_pole(second_pole_hz=100e6, gm1=1e-4, r1=1e6, c1=15.9e-12, gm2=1e-3, r2=1e5, c2=8e-15, load=1e-6):
    """Inverting stage from y to node 2, non-inverting stage from node 2 into x, loaded at y."""
    load_cap = 1 / (2 * np.pi * second_pole_hz * r2) - c2

    def admittance(s):
        nodal = np.zeros((3, 3), complex)
        nodal[2, 2] += 1 / r1 + s * c1
        nodal[2, Y] += gm1
        nodal[X, X] += 1 / r2 + s * c2
        nodal[X, 2] -= gm2
        nodal[Y, Y] += load + s * load_cap
        return nodal

    def exact(s):
        return gm1 * gm2 / (1 / r1 + s * c1) / (1 / r2 + load + s * (c2 + load_cap))

    return admittance, exact


def exact_margin(exact):
    def log_gain(log_f):
        return np.log10(abs(exact(2j * np.pi * 10**log_f)))

    crossing = 10 ** brentq(log_gain, 2, 11)
    return 180 + np.degrees(np.angle(exact(2j * np.pi * crossing)))


def measured_margin(admittance):
    v1, i1, v2, i2 = probe_runs(admittance)
    return loop.phase_margin(FREQUENCY, loop.return_ratio(v1, i1, v2, i2))


# LOOP GAIN

def test_first_order_loop_gain_and_margin():
    admittance, exact = first_order()
    v1, i1, v2, i2 = probe_runs(admittance)
    gain = loop.return_ratio(v1, i1, v2, i2)
    assert gain[0] == pytest.approx(1000, rel=1e-3)
    assert np.allclose(gain, exact(2j * np.pi * FREQUENCY), rtol=1e-9)
    assert measured_margin(admittance) == pytest.approx(exact_margin(exact), abs=0.5)
    assert exact_margin(exact) == pytest.approx(90.06, abs=0.01)


@pytest.mark.parametrize("second_pole_hz", [30e6, 100e6, 300e6])
def test_two_pole_margin(second_pole_hz):
    admittance, exact = two_pole(second_pole_hz)
    expected = exact_margin(exact)
    assert 20 < expected < 85
    assert measured_margin(admittance) == pytest.approx(expected, abs=0.5)


def test_return_ratio_of_a_bilateral_cut():
    rng = np.random.default_rng(3)
    matrix = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
    v1, i1, v2, i2 = probe_runs(lambda s: matrix, np.array([1.0]))
    expected = (matrix[0, 1] + matrix[1, 0]) / (matrix[0, 0] + matrix[1, 1])
    assert loop.return_ratio(v1, i1, v2, i2)[0] == pytest.approx(expected, rel=1e-9)


# PHASE MARGIN

def synthetic_loop(first_phase, second_phase):
    """|T| falls through 1 near 4.6 kHz, rises near 180 kHz and falls again near 4.6 MHz."""
    log_f = np.log10(FREQUENCY)
    gain_db = np.interp(log_f, [2, 4.5, 6, 8, 11], [40, -20, 20, -40, -100])
    phase = first_phase + (second_phase - first_phase) * (1 + np.tanh((log_f - 5.25) / 0.1)) / 2
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, second_phase", [(-100, -150), (-150, -100)])
def test_worst_crossing_in_both_orders(first_phase, second_phase):
    crossings = loop.phase_margins(FREQUENCY, synthetic_loop(first_phase, second_phase))
    assert [f for f, _ in crossings] == pytest.approx([10**3.6667, 10**6.6667], rel=0.01)
    assert [m for _, m in crossings] == pytest.approx([180 + first_phase, 180 + second_phase], abs=0.01)
    assert loop.phase_margin(FREQUENCY, synthetic_loop(first_phase, second_phase)) == pytest.approx(30, abs=0.01)


def test_phase_is_unwrapped_past_minus_180():
    s = 2j * np.pi * FREQUENCY / 1e5
    assert loop.phase_margin(FREQUENCY, 20 / (1 + s) ** 3) == pytest.approx(-25.1, abs=0.1)


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="never"):
        loop.phase_margin(FREQUENCY, 0.5 / (1 + 2j * np.pi * FREQUENCY / 1e5))


@pytest.mark.parametrize("margins, expected", [({0: 48.0, 9: 61.0}, (48.0, 0)), ({0: 61.0, 9: 48.0}, (48.0, 9))])
def test_worst_code_in_both_orders(margins, expected):
    assert loop.worst(margins) == expected


# POST SCRIPT

def second_pole(name, code):
    # lna_dm is worst at code 0, buf_dm at code 15, the CM loops at codes 6 and 11
    return {
        "lna_dm": 40e6 + 10e6 * code,
        "buf_dm": 200e6 - 10e6 * code,
        "lna_cm": 150e6 if code != 6 else 50e6,
        "buf_cm": 150e6 if code != 11 else 60e6,
    }[name]


def write_loops(folder):
    frequency = np.logspace(3, 10, 141)
    for name in ("lna_dm", "lna_cm", "buf_dm", "buf_cm"):
        for code in CODES:
            admittance, _ = two_pole(second_pole(name, code))
            v1, i1, v2, i2 = probe_runs(admittance, frequency)
            data = {"frequency": frequency, "v1": v1, "i1": i1, "v2": v2, "i2": i2}
            wrdata.write(folder / f"tian_{name}_{code:02d}.txt", data)


@pytest.fixture(scope="module")
def loop_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stability")
    write_loops(folder)
    return folder


def run_post(folder):
    return postrun.run_post("post_stability.py", folder)


def test_post_stability_prints_worst_per_loop(loop_folder):
    result = run_post(loop_folder)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name, code in (("lna_dm", 0), ("buf_dm", 15), ("lna_cm", 6), ("buf_cm", 11)):
        assert int(values[f"{name}_worst_code"]) == code
        expected = exact_margin(two_pole(second_pole(name, code))[1])
        assert float(values[f"{name}_pm_deg"]) == pytest.approx(expected, abs=0.5)
    assert len(values) == 8 + 1


def copy_loops(source, target):
    for path in source.iterdir():
        (target / path.name).write_bytes(path.read_bytes())


def test_post_stability_fails_on_missing_file(loop_folder, tmp_path):
    copy_loops(loop_folder, tmp_path)
    (tmp_path / "tian_buf_cm_03.txt").unlink()
    result = run_post(tmp_path)
    postrun.assert_refused(result, "tian_buf_cm_03.txt")


def test_post_stability_fails_without_crossing(loop_folder, tmp_path):
    copy_loops(loop_folder, tmp_path)
    frequency = np.logspace(3, 10, 141)
    v1, i1, v2, i2 = probe_runs(first_order(gm=0.5e-6)[0], frequency)
    data = {"frequency": frequency, "v1": v1, "i1": i1, "v2": v2, "i2": i2}
    wrdata.write(tmp_path / "tian_lna_cm_09.txt", data)
    result = run_post(tmp_path)
    postrun.assert_refused(result, "tian_lna_cm_09.txt" in result.stderr and "never")


def test_post_stability_fails_on_real_current(loop_folder, tmp_path):
    copy_loops(loop_folder, tmp_path)
    path = tmp_path / "tian_lna_dm_12.txt"
    data = wrdata.read(path, {"frequency": "real", "v1": "complex", "i1": "complex", "v2": "complex", "i2": "complex"})
    data["i2"] = data["i2"].real
    wrdata.write(path, data)
    result = run_post(tmp_path)
    postrun.assert_refused(result, "columns")
