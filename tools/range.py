import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, spectrum, wrdata  # noqa: E402
from measure.ratio import twenty_db_code  # noqa: E402
from tools import sweep  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODE = twenty_db_code()
AMPLITUDES_MV = (1, 2, 3, 5, 10, 20, 30)
F0 = 300e3
PER_CYCLE = 160            # samples a period, 48 MHz
SETTLE_CYCLES = 10
CYCLES = 64                # FFT window, 4.69 kHz bins
CHECK_SETTLE_CYCLES = 30   # settling check at the largest amplitude
HARMONICS = range(2, 6)
BAND = (100e3, 1e6)
NOISE_SWEEP = "dec 20 1k 20meg"
SEED = 1
NOISE_TOLERANCE_DB = 1.0   # transient noise at the smallest amplitude against the .noise run
SETTLE_TOLERANCE_DB = 0.1
NOISE_COLUMNS = {"frequency": "real", "onoise_spectrum": "real"}
GAIN_COLUMNS = {"frequency": "real", "h": "complex"}
RECORD_COLUMNS = {"time": "real", "vd": "real"}


@dataclass
class Point:
    amplitude_mv: float
    output_mv: float
    thd_pct: float
    sndr_db: float
    other_uv: float    # band power besides the signal, rms at the output


# NOISE DENSITY

def input_noise(noise_path, gain_path):
    """(frequency, density in V/rtHz) of the model's noise referred to the differential source."""
    noise = wrdata.read(noise_path, NOISE_COLUMNS)
    response = wrdata.read(gain_path, GAIN_COLUMNS)
    frequency = noise["frequency"]
    wrdata.check_scale("noise frequency", frequency, strict=True)
    wrdata.check_scale("gain frequency", response["frequency"], strict=True)
    # ngspice's AC grid drifts from the noise grid of the same sweep (0.2% at 20 MHz), so the gain is
    # interpolated onto the noise grid.
    span = response["frequency"][[0, -1]]
    if frequency[0] < span[0] * (1 - 1e-3) or frequency[-1] > span[1] * (1 + 1e-3):
        raise MeasureError(f"{Path(gain_path).name} does not cover the noise run's frequencies")
    if np.any(np.abs(response["h"]) <= 0) or np.any(noise["onoise_spectrum"] <= 0):
        raise MeasureError("zero gain or zero noise in the noise run")
    magnitude = log_interpolate(response["frequency"], np.abs(response["h"]), frequency)
    return frequency, noise["onoise_spectrum"] / magnitude


def log_interpolate(frequency, values, at):
    """Positive values at the given frequencies, on log scales, held at the ends of the run."""
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


def shaped_noise(frequency, density, rate, count, seed):
    """count samples at rate of seeded Gaussian noise whose one-sided density follows density."""
    if count < 2 or rate <= 0:
        raise MeasureError("noise record needs a positive rate and at least two samples")
    white = np.random.default_rng(seed).standard_normal(count)
    bins = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros(bins.size)
    # Unit white noise has a one-sided density of 2 / rate in V^2/Hz.
    shape[1:] = log_interpolate(frequency, density, bins[1:]) * math.sqrt(rate / 2)
    return np.fft.irfft(np.fft.rfft(white) * shape, count)


def band_rms(frequency, density, band, points=2000):
    grid = np.geomspace(*band, points)
    return math.sqrt(np.trapezoid(log_interpolate(frequency, density, grid) ** 2, grid))


# SOURCE

def sample_times(settle_cycles, cycles=CYCLES, f0=F0, per_cycle=PER_CYCLE):
    """PWL times: zero, then samples up to the end of the window, half a step off the period grid.

    The held LO's pulses still have corners on the period grid, and a PWL corner a rounding error away
    from one stopped the transient with "timestep too small".
    """
    rate = f0 * per_cycle
    count = (settle_cycles + cycles) * per_cycle
    return np.r_[0.0, (np.arange(count + 1) + 0.5) / rate]


def source_values(times, amplitude, noise, f0=F0):
    """The sine, starting at its peak, plus noise after t = 0, where the source is at rest for the DC solve.

    A cosine start leaves (f_low / f0)^2 of the amplitude to decay through the lower corners, where a sine
    start leaves f_low / f0, and their time constants are about 100 us.
    """
    if noise.size != times.size - 1:
        raise MeasureError(f"{noise.size} noise samples for {times.size - 1} source times")
    return np.r_[0.0, amplitude * np.cos(2 * math.pi * f0 * times[1:]) + noise]


def pwl_lines(name, node, times, values, per_line=6):
    pairs = [f"{time:.12g} {value:.6e}" for time, value in zip(times, values)]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return lines + ["+ )"]


# SPECTRUM

def window_bins(time, values, f0=F0, cycles=CYCLES, per_cycle=PER_CYCLE):
    """One-sided amplitude bins of the last cycles periods, sampled on the source's own grid."""
    start = spectrum.window_start(time, f0, cycles)
    count = cycles * per_cycle
    grid = start + np.arange(count) / (f0 * per_cycle)
    bins = np.fft.rfft(np.interp(grid, time, values)) / count
    bins[1:] *= 2
    return bins


def thd_pct(bins, cycles=CYCLES, harmonics=HARMONICS):
    return spectrum.bins_thd_pct(bins, cycles, harmonics)


def band_powers(bins, f0=F0, cycles=CYCLES, band=BAND):
    """(signal power, all other power in the band), both in V^2."""
    frequency = np.arange(bins.size) * f0 / cycles
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside[cycles]:
        raise MeasureError(f"{f0:g} Hz is outside the band")
    power = np.abs(bins) ** 2 / 2
    signal = power[cycles]
    other = power[inside].sum() - signal
    if signal <= 0 or other <= 0:
        raise MeasureError("no signal or nothing else in the band")
    return signal, other


def sndr_db(bins, f0=F0, cycles=CYCLES, band=BAND):
    signal, other = band_powers(bins, f0, cycles, band)
    return 10 * math.log10(signal / other)


def measure_record(path, amplitude_mv):
    data = wrdata.read(path, RECORD_COLUMNS)
    bins = window_bins(data["time"], data["vd"])
    other = band_powers(bins)[1]
    return Point(amplitude_mv, 1e3 * abs(bins[CYCLES]), thd_pct(bins), sndr_db(bins), 1e6 * math.sqrt(other))


# DECKS

def noise_deck(fit):
    control = [f"ac {NOISE_SWEEP}",
               "let h = (v(outp)-v(outn))/(v(srcp)-v(srcn))",
               "wrdata gain.txt h",
               "destroy all",
               f"noise v(outp,outn) vsp {NOISE_SWEEP}",
               "setplot noise1",
               "wrdata noise.txt onoise_spectrum"]
    sources = [f".param code={CODE}", "VSP srcp 0 dc 0 ac 0.5", "VSN srcn 0 dc 0 ac 0.5 180"]
    return sweep.model_deck(f"duiker model in the testbed: output noise and gain at code {CODE}", fit, sources, control)


def transient_deck(fit, times, values):
    step = 1 / (F0 * PER_CYCLE)
    # One PWL drives both legs, half each, so the sine and the noise are purely differential.
    sources = [f".param code={CODE}", *pwl_lines("VDRIVE", "drive", times, values),
               "ESP srcp 0 drive 0 0.5", "ESN srcn 0 drive 0 -0.5"]
    control = [f"tran {step:.12g} {times[-1]:.12g} 0 {step:.12g}",
               "let vd = v(outp)-v(outn)",
               "wrdata record.txt vd"]
    return sweep.model_deck(f"duiker model in the testbed: sine and seeded noise at code {CODE}", fit, sources, control)


def run_transient(fit, work, name, amplitude_mv, settle_cycles, noise):
    times = sample_times(settle_cycles)
    values = source_values(times, 1e-3 * amplitude_mv, noise[-(times.size - 1):])
    folder = work / name
    sweep.simulate(folder, "record", transient_deck(fit, times, values))
    return measure_record(folder / "record.txt", amplitude_mv)


# CHECKS

def checks(points, check, floor_uv):
    """The smallest amplitude's band noise against the noise run, and the longer settling against the run of the table."""
    failures = []
    smallest = next((point for point in points if point.amplitude_mv == AMPLITUDES_MV[0]), None)
    if smallest is None or not math.isfinite(floor_uv):
        failures.append(f"no {AMPLITUDES_MV[0]} mV spectrum or no noise run to check the injected noise against")
    elif abs(20 * math.log10(smallest.other_uv / floor_uv)) > NOISE_TOLERANCE_DB:
        failures.append(f"{smallest.amplitude_mv:g} mV: {smallest.other_uv:.0f} uV rms in the band against {floor_uv:.0f} uV from the noise run")
    largest = next((point for point in points if point.amplitude_mv == AMPLITUDES_MV[-1]), None)
    if check is None or largest is None:
        failures.append(f"no settling check at {AMPLITUDES_MV[-1]} mV")
    elif abs(check.sndr_db - largest.sndr_db) > SETTLE_TOLERANCE_DB:
        failures.append(f"{largest.amplitude_mv:g} mV: SNDR moved by {check.sndr_db - largest.sndr_db:+.2f} dB with {CHECK_SETTLE_CYCLES} periods of settling")
    return failures


# NOTE

def harmonic_floor_pct(frequency, output_density, output_mv, f0=F0, cycles=CYCLES, harmonics=HARMONICS):
    """THD that the output noise alone reads in the harmonic bins, on average."""
    width = f0 / cycles
    at = np.array([k * f0 for k in harmonics])
    # an amplitude bin of noise holds 2 S df on average
    power = np.sum(2 * log_interpolate(frequency, output_density, at) ** 2 * width)
    return 100 * math.sqrt(power) / (1e-3 * output_mv)


def note(run, provenance, corner, conditions, fitted, noise, floor_uv, points, check, failures):
    """doc/range.rst. noise is (frequency, input density, output density) of the noise run, or None."""
    commit, changed, date = provenance
    temperature, supply = conditions
    paragraph = sweep.paragraph
    lines = ["Dynamic range of the behavioural model", "======================================", ""]
    lines += paragraph(f"At code {CODE}, the 20 dB code, the front end must carry sensor echoes of 1 to 30 mV peak at "
                       "300 kHz above its own noise and with little distortion. The spectra below come from the "
                       "behavioural model in the shared testbed, with the model's own noise added at the source, "
                       "because ngspice's devices (OSDI noise sources included) make no noise in a transient. The "
                       "model's output stages are tanh limiters sized from the transistors' swing at rest, not fitted "
                       "to their distortion, so the THD here is the model's own.")
    lines += ["Run", "---", ""]
    lines += paragraph(f"The card was fitted at {corner} ({temperature:g} C, {supply:g} V) on {fitted} by ``{run}``. "
                       f"``tools/range.py`` then ran on {date}, on {sweep.commit_phrase(commit, changed)}. Every "
                       "figure in this note comes from that model.")
    lines += [f"- A noise run at code {CODE} (``noise v(outp,outn) vsp {NOISE_SWEEP}``) gives the output noise, and",
              "  an AC run on the same grid refers it to the differential source.",
              f"- Gaussian noise from numpy (``default_rng({SEED})``) is shaped to that density at {F0 * PER_CYCLE / 1e6:g} MHz",
              "  and is placed in series with the source as a PWL voltage, together with the 300 kHz sine, which",
              "  starts at its peak.",
              f"- The transient runs {SETTLE_CYCLES} periods of settling and then a window of {CYCLES} periods, whose FFT has",
              "  the fundamental exactly on a bin.",
              f"- THD takes harmonics {HARMONICS.start} to {HARMONICS.stop - 1}. SNDR is the signal power over all other power from",
              f"  {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz, harmonics included.", ""]
    if noise is not None:
        frequency, density, _ = noise
        marks = np.array([1e3, 10e3, 100e3, 300e3, 1e6, 10e6])
        lines += ["The input-referred noise density of the model, from the noise run:", ""]
        lines += sweep.table(["frequency (kHz)", "density (nV/rtHz)"],
                             [[f"{mark / 1e3:g}", f"{1e9 * value:.1f}"] for mark, value in zip(marks, log_interpolate(frequency, density, marks))])
        lines += paragraph(f"Over the band the noise run gives {floor_uv:.0f} uV rms at the output.")
    lines += ["Results", "-------", ""]
    if points:
        lines += paragraph("The last column is the THD that the output noise alone reads in the harmonic bins on "
                           "average, so a THD figure near it is noise, not distortion.")
        lines += sweep.table(["amplitude (mV peak)", "output (mV peak)", "THD (%)", "SNDR (dB)", "THD from noise alone (%)"],
                             [[f"{point.amplitude_mv:g}", f"{point.output_mv:.1f}", f"{point.thd_pct:.3f}", f"{point.sndr_db:.1f}",
                               f"{harmonic_floor_pct(noise[0], noise[2], point.output_mv):.3f}"] for point in points])
        smallest = points[0]
        lines += paragraph(f"At {smallest.amplitude_mv:g} mV the band holds {smallest.other_uv:.0f} uV rms at the output "
                           "besides the signal.")
    else:
        lines += ["No spectrum was measured.", ""]
    table_point = next((point for point in points if check and point.amplitude_mv == check.amplitude_mv), None)
    if table_point:
        lines += paragraph(f"With {CHECK_SETTLE_CYCLES} periods of settling and the same noise in the window, the "
                           f"{check.amplitude_mv:g} mV run gave THD {check.thd_pct:.3f} % and SNDR {check.sndr_db:.2f} dB, "
                           f"against {table_point.thd_pct:.3f} % and {table_point.sndr_db:.2f} dB after {SETTLE_CYCLES} periods.")
    lines += ["Failures", "--------", ""] + sweep.failure_lines(failures)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=f"Output spectrum of the fitted model at code {CODE} with its own noise, into doc/range.rst.")
    parser.add_argument("fit", type=Path, help="--out folder of the signoff sim run of the model bench")
    parser.add_argument("--run", required=True, help="that signoff sim command, as the note quotes it")
    parser.add_argument("--corner", choices=sweep.CORNERS, default="tt")
    parser.add_argument("--data", type=Path, default=ROOT / "build" / "range", help="folder for the runs")
    parser.add_argument("--note", type=Path, default=ROOT / "doc" / "range.rst")
    arguments = parser.parse_args()

    try:
        provenance = sweep.provenance()
        fit = sweep.fit_folder(arguments.fit, arguments.corner)
        conditions = sweep.corner_conditions(fit / "header.spice")
    except MeasureError as error:
        sys.exit(f"range: {error}")
    work = arguments.data / arguments.corner
    failures, points, check, noise = [], [], None, None
    floor_uv = float("nan")

    # NOISE DENSITY
    try:
        sweep.simulate(work / "noise", "noise", noise_deck(fit))
        frequency, density = input_noise(work / "noise" / "noise.txt", work / "noise" / "gain.txt")
        output = wrdata.read(work / "noise" / "noise.txt", NOISE_COLUMNS)["onoise_spectrum"]
        noise = (frequency, density, output)
        floor_uv = 1e6 * band_rms(frequency, output, BAND)
    except MeasureError as error:
        failures.append(f"noise run: {error}")

    # SPECTRA
    if noise is not None:
        longest = sample_times(CHECK_SETTLE_CYCLES).size - 1
        samples = shaped_noise(frequency, density, F0 * PER_CYCLE, longest, SEED)
        for amplitude in AMPLITUDES_MV:
            try:
                points.append(run_transient(fit, work, f"tran_{amplitude:02d}mv", amplitude, SETTLE_CYCLES, samples))
            except MeasureError as error:
                failures.append(f"{amplitude} mV: {error}")
        largest = AMPLITUDES_MV[-1]
        try:
            check = run_transient(fit, work, f"tran_{largest:02d}mv_settled", largest, CHECK_SETTLE_CYCLES, samples)
        except MeasureError as error:
            failures.append(f"{largest} mV with {CHECK_SETTLE_CYCLES} periods of settling: {error}")

    # CHECKS
    failures += checks(points, check, floor_uv)

    fitted = sweep.fitted_at(fit / sweep.CARD)
    arguments.note.write_text(note(arguments.run, provenance, arguments.corner, conditions, fitted, noise, floor_uv, points, check, failures))
    for failure in failures:
        print(f"range: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
