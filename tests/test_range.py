import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from measure import MeasureError, wrdata
from tools import range as dynamic_range

CASES = Path(__file__).resolve().parent / "cases"
RATE = dynamic_range.F0 * dynamic_range.PER_CYCLE
GRID = np.logspace(3, math.log10(20e6), 88)


def measured_density(samples, low, high):
    """Average one-sided density in V/rtHz between low and high, by Welch's method."""
    frequency, power = signal.welch(samples, RATE, nperseg=2 ** 14)
    inside = (frequency >= low) & (frequency <= high)
    return frequency[inside], np.sqrt(power[inside])


def test_flat_noise_has_the_requested_density():
    samples = dynamic_range.shaped_noise(GRID, np.full(GRID.size, 20e-9), RATE, 2 ** 21, seed=3)
    frequency, density = measured_density(samples, 10e3, 10e6)
    assert np.sqrt(np.mean(density ** 2)) == pytest.approx(20e-9, rel=0.02)


@pytest.mark.parametrize("low, high", [(20e3, 40e3), (200e3, 400e3), (2e6, 4e6)])
def test_flicker_noise_has_the_requested_density(low, high):
    target = 100e-9 * np.sqrt(1e4 / GRID)
    samples = dynamic_range.shaped_noise(GRID, target, RATE, 2 ** 21, seed=4)
    frequency, density = measured_density(samples, low, high)
    expected = 100e-9 * np.sqrt(1e4 / frequency)
    assert np.mean(density ** 2 / expected ** 2) == pytest.approx(1, rel=0.05)


def test_noise_repeats_for_a_seed():
    density = np.full(GRID.size, 20e-9)
    first = dynamic_range.shaped_noise(GRID, density, RATE, 4096, seed=1)
    assert np.array_equal(first, dynamic_range.shaped_noise(GRID, density, RATE, 4096, seed=1))
    assert not np.allclose(first, dynamic_range.shaped_noise(GRID, density, RATE, 4096, seed=2))


def record(amplitude, harmonics=(), noise_density=0.0, cycles=64, settle=4, seed=5):
    """Output record on the source grid, with a decaying step before the window that must not count."""
    time = dynamic_range.sample_times(settle, cycles)[1:]
    phase = 2 * np.pi * dynamic_range.F0 * time
    values = amplitude * np.cos(phase) + 0.5 * np.exp(-time / 1e-6)
    for order, share in harmonics:
        values += share * amplitude * np.cos(order * phase + 0.3)
    if noise_density:
        values += dynamic_range.shaped_noise(GRID, np.full(GRID.size, noise_density), RATE, time.size, seed)
    return time, values


def test_thd_of_known_harmonics():
    time, values = record(0.2, harmonics=[(2, 0.01), (3, 0.005), (7, 0.05)])
    bins = dynamic_range.window_bins(time, values)
    assert abs(bins[dynamic_range.CYCLES]) == pytest.approx(0.2, rel=1e-6)
    assert dynamic_range.thd_pct(bins) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-4)


def test_sndr_of_a_sine_in_known_noise():
    amplitude, density, cycles = 0.01, 300e-9, 512
    time, values = record(amplitude, noise_density=density, cycles=cycles)
    bins = dynamic_range.window_bins(time, values, cycles=cycles)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (density ** 2 * (1e6 - 100e3)))
    assert dynamic_range.sndr_db(bins, cycles=cycles) == pytest.approx(expected, abs=0.5)


def test_sndr_counts_in_band_harmonics_only():
    time, values = record(0.1, harmonics=[(2, 0.01), (5, 0.1)])
    bins = dynamic_range.window_bins(time, values)
    assert dynamic_range.sndr_db(bins) == pytest.approx(40, abs=0.01)


def test_short_record_fails():
    time, values = record(0.1, cycles=32, settle=0)
    with pytest.raises(MeasureError):
        dynamic_range.window_bins(time, values)


def test_samples_keep_clear_of_the_lo_corners():
    times = dynamic_range.sample_times(10)
    corners = np.arange(1, 4 * 80) / 1.2e6
    corners = np.r_[corners, corners - 1e-9, corners + 1e-9]
    step = 1 / RATE
    assert np.min(np.abs(times[1:, None] - corners[None, :])) > 0.4 * step


def test_source_is_at_rest_for_the_dc_solve():
    times = dynamic_range.sample_times(1, cycles=2)
    values = dynamic_range.source_values(times, 0.01, np.zeros(times.size - 1))
    assert values[0] == 0 and values[1] == pytest.approx(0.01, rel=1e-3)
    with pytest.raises(MeasureError):
        dynamic_range.source_values(times, 0.01, np.zeros(times.size))


def test_pwl_lines():
    lines = dynamic_range.pwl_lines("VDRIVE", "drive", np.array([0, 1e-8, 2e-8]), np.array([0, 1e-3, -2e-3]), per_line=2)
    assert lines == ["VDRIVE drive 0 pwl(", "+ 0 0.000000e+00 1e-08 1.000000e-03", "+ 2e-08 -2.000000e-03", "+ )"]


def write_noise_run(folder, frequency=GRID, gain=10.0):
    wrdata.write(folder / "noise.txt", {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, 200e-9)})
    # the AC grid drifts from the noise grid as ngspice's does
    drift = frequency * (1 + 2e-3 * np.linspace(0, 1, frequency.size))
    wrdata.write(folder / "gain.txt", {"frequency": drift, "h": np.full(frequency.size, -gain + 0j)})


def test_input_noise_is_output_noise_over_the_gain(tmp_path):
    write_noise_run(tmp_path)
    frequency, density = dynamic_range.input_noise(tmp_path / "noise.txt", tmp_path / "gain.txt")
    assert frequency == pytest.approx(GRID, rel=1e-7)
    assert density == pytest.approx(np.full(GRID.size, 20e-9), rel=1e-9)


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "header_only.txt", "nan.txt", "absent.txt"])
def test_damaged_noise_run_fails(tmp_path, case):
    write_noise_run(tmp_path)
    with pytest.raises(MeasureError):
        dynamic_range.input_noise(CASES / case, tmp_path / "gain.txt")
    with pytest.raises(MeasureError):
        dynamic_range.input_noise(tmp_path / "noise.txt", CASES / case)


def test_gain_that_misses_the_noise_grid_fails(tmp_path):
    write_noise_run(tmp_path)
    wrdata.write(tmp_path / "gain.txt", {"frequency": GRID[:-10], "h": np.full(GRID.size - 10, 10 + 0j)})
    with pytest.raises(MeasureError):
        dynamic_range.input_noise(tmp_path / "noise.txt", tmp_path / "gain.txt")


def point(amplitude, sndr, other):
    return dynamic_range.Point(amplitude, 11 * amplitude, 0.1, sndr, other)


def test_checks():
    points = [point(1, 30, 250), point(30, 50, 700)]
    assert dynamic_range.checks(points, point(30, 50.05, 700), 260) == []
    assert len(dynamic_range.checks(points, point(30, 50.3, 700), 260)) == 1
    assert len(dynamic_range.checks(points, point(30, 50, 700), 400)) == 1
    assert len(dynamic_range.checks(points[1:], None, 260)) == 2


def test_noise_floor_of_the_harmonic_bins():
    width = dynamic_range.F0 / dynamic_range.CYCLES
    floor = dynamic_range.harmonic_floor_pct(GRID, np.full(GRID.size, 200e-9), 100)
    assert floor == pytest.approx(100 * math.sqrt(4 * 2 * 200e-9 ** 2 * width) / 0.1, rel=1e-9)


def test_note_lists_failures_or_none():
    noise = (GRID, np.full(GRID.size, 20e-9), np.full(GRID.size, 200e-9))
    points = [point(1, 30, 250), point(30, 50, 700)]
    arguments = ("signoff sim x", ("abc1234", False, "2026-12-21 09:00 UTC"), "tt", (27, 1.2), "2026-12-21 08:57 UTC", noise, 260)
    clean = dynamic_range.note(*arguments, points, point(30, 50.02, 700), [])
    assert "commit abc1234" in clean and "comes from that model" in clean
    assert clean.rstrip().endswith("Failures\n--------\n\nnone")
    failed = dynamic_range.note(*arguments, [], None, ["noise run: noise.log: Error: x"])
    assert "No spectrum was measured." in failed
    assert failed.rstrip().endswith("- noise run: noise.log: Error: x")
