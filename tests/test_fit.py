import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, fit

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * fit.TEST_FREQUENCY


def test_bits_follow_low_pins():
    assert fit.bits_in(15) == [0, 0, 0, 0]
    assert fit.bits_in(0) == [1, 1, 1, 1]
    assert fit.bits_in(5) == [0, 1, 0, 1]


def test_sensor_from_testbed():
    assert fit.sensor((ROOT / "benches" / "testbed.spice").read_text()) == pytest.approx((200e-12, 10e-12, 1e-12))
    with pytest.raises(MeasureError, match="no sensor"):
        fit.sensor(".subckt other a b\n.ends\n")
    with pytest.raises(MeasureError, match="lacks"):
        fit.sensor(".subckt sensor a b\nCPP a x 200p\n.ends\n")
    with pytest.raises(MeasureError, match="not a SPICE number"):
        fit.spice_number("10pF")


# NETWORK

def leg(cin, cinb, cf, csum, source=200e-12, coupling=10e-12, pin=1e-12):
    """Held-node currents and node voltages of one leg, by nodal analysis of the capacitor network."""
    # source run: nodes coupling (x) and input (i), source at 1 V, summing node at 0
    matrix = np.array([[source + coupling, -coupling], [-coupling, coupling + pin + cinb + cin]]) * 1j * OMEGA
    x, i = np.linalg.solve(matrix, np.array([1j * OMEGA * source, 0]))
    source_current = 1j * OMEGA * cin * i
    shunt = pin + cinb + fit.series(source, coupling)
    self_current = -1j * OMEGA * (cf + csum + fit.series(cin, shunt))
    return source_current, i, x, 1j * OMEGA * cf, self_current


def synthetic(cin=2.3e-12, cinb=0.12e-12, cf0=0.155e-12, unit=25.9e-15, csum0=60e-15, leak=3e-15):
    runs = {}
    for code in range(16):
        bits = fit.bits_in(code)
        cf = cf0 + sum(bit * unit * 2 ** (k + 1) for k, bit in enumerate(bits))
        csum = csum0 + leak * sum(bits)
        runs[code] = leg(cin, cinb, cf, csum)
    return runs


def test_network_recovers_the_capacitors():
    fitted = fit.network(synthetic(), 200e-12, 10e-12, 1e-12)
    assert fitted["cin"] == pytest.approx(2.3e-12, rel=1e-9)
    assert fitted["cinb"] == pytest.approx(0.12e-12, rel=1e-6)
    assert fitted["cf0"] == pytest.approx(0.155e-12, rel=1e-9)
    assert [fitted[f"cfb{k}"] for k in range(4)] == pytest.approx([51.8e-15, 103.6e-15, 207.2e-15, 414.4e-15], rel=1e-9)
    assert fitted["csum0"] == pytest.approx(60e-15, rel=1e-6)
    assert [fitted[f"csb{k}"] for k in range(4)] == pytest.approx([3e-15] * 4, rel=1e-5)
    assert fitted["feedback_spread"] < 1e-9
    # the total at the node is what the self run saw
    assert fitted["total"][15] == pytest.approx(-synthetic()[15][4].imag / OMEGA, rel=1e-9)


def test_network_bit_order_matters():
    runs = synthetic()
    swapped = {code: runs[code ^ 0b0011 if code & 0b0011 in (1, 2) else code] for code in range(16)}
    fitted = fit.network(swapped, 200e-12, 10e-12, 1e-12)
    assert fitted["cfb0"] == pytest.approx(103.6e-15, rel=1e-9)
    assert fitted["cfb1"] == pytest.approx(51.8e-15, rel=1e-9)


def test_network_refuses_missing_or_dead_runs():
    runs = synthetic()
    del runs[7]
    with pytest.raises(MeasureError, match=r"codes \[7\]"):
        fit.network(runs, 200e-12, 10e-12, 1e-12)
    runs = synthetic()
    runs[3] = (runs[3][0], 0, *runs[3][2:])
    with pytest.raises(MeasureError, match="no signal"):
        fit.network(runs, 200e-12, 10e-12, 1e-12)


def test_network_refuses_a_reversed_feedback():
    runs = {code: (*value[:3], -value[3], value[4]) for code, value in synthetic().items()}
    with pytest.raises(MeasureError, match="not positive"):
        fit.network(runs, 200e-12, 10e-12, 1e-12)


# LOOPS

def open_loop(a0, first, second, frequency):
    s = 1j * frequency
    return a0 / ((1 + s / first) * (1 + s / second))


def test_two_pole_recovers_its_poles():
    frequency = np.logspace(2, 9, 141)
    a0, first, second = 1.7e4, 5.5e3, 40e6
    found_a0, unity, found_second, crossing = fit.two_pole(frequency, open_loop(a0, first, second, frequency))
    assert found_a0 == pytest.approx(a0, rel=1e-3) and found_second == pytest.approx(second, rel=1e-3)
    assert abs(open_loop(a0, first, second, np.array([unity]))[0]) == pytest.approx(1, rel=1e-3)
    assert crossing == pytest.approx(unity, rel=0.01)
    # the model's first pole comes back from a0, the unity frequency and the second pole
    assert unity / math.sqrt(found_a0 ** 2 / (1 + (unity / found_second) ** 2) - 1) == pytest.approx(first, rel=1e-3)


def test_two_pole_tells_a_far_pole_from_a_near_one():
    frequency = np.logspace(2, 10, 161)
    near = fit.two_pole(frequency, open_loop(1e4, 5e3, 30e6, frequency))[2]
    far = fit.two_pole(frequency, open_loop(1e4, 5e3, 300e6, frequency))[2]
    assert near == pytest.approx(30e6, rel=1e-3) and far == pytest.approx(300e6, rel=1e-3)


def test_two_pole_leaves_poles_past_its_band_to_the_crossing():
    frequency = np.logspace(2, 9, 141)
    measured = open_loop(1.7e4, 5.5e3, 50e6, frequency) / (1 + 1j * frequency / 200e6) ** 2
    a0, unity, second, crossing = fit.two_pole(frequency, measured)
    # below a third of the crossing the fit follows the measured loop
    near = frequency <= crossing / 3
    assert np.max(np.abs(np.log(open_loop(a0, unity / math.sqrt(a0 ** 2 / (1 + (unity / second) ** 2) - 1), second, frequency[near]) / measured[near]))) < 0.1
    assert unity < crossing


def test_two_pole_refuses_bad_loops():
    frequency = np.logspace(2, 9, 141)
    with pytest.raises(MeasureError, match="not positive"):
        fit.two_pole(frequency, -open_loop(1e4, 5e3, 50e6, frequency))
    with pytest.raises(MeasureError, match="does not cross"):
        fit.two_pole(frequency, open_loop(1e4, 5e3, 50e6, frequency) * 1e-6 + 2)


def test_buffer_network_both_orders():
    lna, out = 0.3 - 0.1j, -0.58 + 0.25j
    for a, b in ((0.4, 0.2), (0.2, 0.4)):
        assert fit.buffer_network(lna, a * lna + b * out, out) == pytest.approx((a, b))
    with pytest.raises(MeasureError, match="buffer network gives"):
        fit.buffer_network(lna, 0.4 * lna - 0.2 * out, out)
    with pytest.raises(MeasureError, match="cannot be solved"):
        fit.buffer_network(0.3 + 0j, 0.1 + 0j, -0.6 + 0j)


def test_interpolate_on_a_log_axis():
    frequency = np.array([1e3, 1e4])
    values = np.array([1.0 + 0j, 10j])
    assert fit.interpolate(frequency, values, math.sqrt(1e7)) == pytest.approx(math.sqrt(10) * np.exp(1j * math.pi / 4))
    with pytest.raises(MeasureError, match="outside"):
        fit.interpolate(frequency, values, 2e4)


def test_first_corner_puts_the_pair_at_the_edge():
    for first, second in ((920.0, 1160.0), (2500.0, 300.0)):
        frequency = np.logspace(1, 5, 40001)
        magnitude = frequency ** 2 / np.sqrt((frequency ** 2 + first ** 2) * (frequency ** 2 + second ** 2))
        edge = frequency[np.argmin(np.abs(magnitude - 1 / math.sqrt(2)))]
        assert fit.first_corner(edge, second) == pytest.approx(first, rel=1e-3)
    with pytest.raises(MeasureError, match="alone lies above"):
        fit.first_corner(1000.0, 1200.0)


# NOISE

def test_noise_shape_recovers_white_and_slope():
    frequency = np.logspace(4, 6, 21)
    for slope in (1.0, 1.7):
        density = 4e-9 * np.sqrt(1 + (60e3 / frequency) ** slope)
        assert fit.noise_shape(frequency, density) == pytest.approx((4e-9, 60e3, slope), rel=1e-3)
    flat = fit.noise_shape(frequency, np.full(frequency.size, 4e-9))
    assert flat[0] == pytest.approx(4e-9, rel=0.05)
    with pytest.raises(MeasureError, match="too few"):
        fit.noise_shape(frequency[:2], np.array([1e-9, 1e-9]))
    with pytest.raises(MeasureError, match="non-positive"):
        fit.noise_shape(frequency, np.zeros(frequency.size))


def test_model_card():
    card = fit.model_card("duiker_fit", {"cin": 2.3e-12, "a0": 17000.0})
    assert card == ".model duiker_fit duiker\n+ cin=2.3e-12\n+ a0=17000\n"
