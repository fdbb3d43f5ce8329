import cmath
import math
import re

import numpy as np
from scipy import optimize

from measure import MeasureError
from measure.ratio import CODES

TEST_FREQUENCY = 300e3
PLATEAU = 2e3  # above the NMOS coupling corner, below the OTA's dominant pole


def bits_in(code):
    """1 for each bit whose units are in the feedback path, which is the case while its pin is low."""
    return [1 - (code >> bit & 1) for bit in range(4)]


def sensor(text):
    """(source, coupling, pin) capacitances in farads from the sensor subcircuit of the testbed."""
    body = re.search(r"(?ims)^\.subckt\s+sensor\b(.*?)^\.ends", text)
    if not body:
        raise MeasureError("testbed has no sensor subcircuit")
    values = {}
    for line in body[1].splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper() in ("CPP", "CDP", "CXP"):
            values[words[0].upper()] = spice_number(words[3])
    if len(values) != 3:
        raise MeasureError("sensor subcircuit lacks CPP, CDP or CXP")
    return values["CPP"], values["CDP"], values["CXP"]


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise MeasureError(f"'{word}' is not a SPICE number")
    return float(match[1]) * scale.get(match[2], 1.0)


def series(*capacitances):
    return 1 / sum(1 / value for value in capacitances)


# NETWORK

def network(runs, source_capacitance, coupling, pin, frequency=TEST_FREQUENCY):
    """Capacitances of one leg from the held-summing-node runs.

    runs maps each code to (source current, input voltage, coupling-node voltage, output current,
    self current), the currents flowing from the array into the held node for 1 V at the source, the
    output and the summing node in turn."""
    missing = [code for code in CODES if code not in runs]
    if missing:
        raise MeasureError(f"no network run for codes {missing}")
    omega = 2 * math.pi * frequency
    inputs, bottoms, feedback, shunts, totals = [], [], [], [], []
    for code in CODES:
        source_current, input_voltage, coupling_voltage, output_current, self_current = runs[code]
        if input_voltage == 0:
            raise MeasureError(f"code {code}: no signal at the input pin")
        capacitance_in = (source_current / input_voltage).imag / omega
        into_pin = 1j * omega * coupling * (coupling_voltage - input_voltage) / input_voltage
        bottom = into_pin.imag / omega - pin - capacitance_in
        shunt_to_ground = pin + bottom + series(coupling, source_capacitance)
        total = (-self_current).imag / omega
        inputs.append(capacitance_in)
        bottoms.append(bottom)
        totals.append(total)
        feedback.append(output_current.imag / omega)
        shunts.append(total - feedback[-1] - series(capacitance_in, shunt_to_ground))

    fitted = {"cin": float(np.mean(inputs)), "cinb": float(np.mean(bottoms))}
    design = np.array([[1.0, *bits_in(code)] for code in CODES])
    spread = 0.0
    for name, values in (("cf", feedback), ("cs", shunts)):
        solution, *_ = np.linalg.lstsq(design, np.array(values), rcond=None)
        names = ["cf0", "cfb0", "cfb1", "cfb2", "cfb3"] if name == "cf" else ["csum0", "csb0", "csb1", "csb2", "csb3"]
        fitted.update(zip(names, map(float, solution)))
        if name == "cf":
            spread = float(np.max(np.abs(design @ solution - values) / np.array(values)))
    if min(fitted[name] for name in ("cin", "cf0", "cfb0", "cfb1", "cfb2", "cfb3")) <= 0:
        raise MeasureError("a fitted network capacitance is not positive")
    fitted["feedback_spread"] = spread
    fitted["source"] = {code: complex(runs[code][0]) for code in CODES}
    fitted["feedback"] = dict(zip(CODES, feedback))
    fitted["total"] = dict(zip(CODES, totals))
    return fitted


# LOOPS

def interpolate(frequency, values, at):
    """Complex value at one frequency, interpolated on a log axis in magnitude and unwrapped phase."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    log_frequency = np.log10(frequency)
    magnitude = np.interp(math.log10(at), log_frequency, np.log(np.abs(values)))
    phase = np.interp(math.log10(at), log_frequency, np.unwrap(np.angle(values)))
    return complex(cmath.rect(math.exp(magnitude), phase))


def unity_crossing(frequency, gain):
    """First frequency above the plateau where |gain| falls through 1, interpolated on log scales."""
    magnitude = np.abs(gain)
    above = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1) & (frequency[:-1] >= PLATEAU))
    if above.size == 0:
        raise MeasureError("open loop does not cross unity in the sweep")
    k = above[0]
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return 10 ** (math.log10(frequency[k]) + fraction * math.log10(frequency[k + 1] / frequency[k]))


def two_pole(frequency, gain):
    """(DC gain, unity-gain frequency, second pole) of a two-pole open loop fitted to a measured one,
    and the measured unity crossing. The gain is taken positive at the plateau.

    The fit runs in magnitude and phase from the plateau to a third of the measured crossing, where
    the loops close at every code. Above that the poles and zeros beyond the second add phase (the
    OTA lags 162 degrees at its crossing) that two poles would place at the crossover instead."""
    plateau = interpolate(frequency, gain, PLATEAU)
    if plateau.real <= 0:
        raise MeasureError("open loop is not positive on its plateau")
    crossing = unity_crossing(frequency, gain)
    band = (frequency >= PLATEAU) & (frequency <= crossing / 3)
    if np.count_nonzero(band) < 5:
        raise MeasureError("too few points between the plateau and the crossing")
    logged = np.log(gain[band])
    logged = logged.real + 1j * np.unwrap(logged.imag)
    s = 1j * frequency[band]

    def residual(x):
        difference = x[0] - np.log(1 + s / np.exp(x[1])) - np.log(1 + s / np.exp(x[2])) - logged
        return np.r_[difference.real, difference.imag]

    start = [math.log(abs(plateau)), math.log(crossing / abs(plateau)), math.log(crossing)]
    found = optimize.least_squares(residual, start)
    if not found.success:
        raise MeasureError(f"open-loop fit failed: {found.message}")
    a0, first, second = (math.exp(value) for value in found.x)
    if first > second:
        first, second = second, first
    # unity of the fitted loop, so that a0, it and the second pole give back the first pole
    product = (first * second) ** 2
    linear = 1 / first ** 2 + 1 / second ** 2
    unity = math.sqrt(product * (math.sqrt(linear ** 2 + 4 * (a0 ** 2 - 1) / product) - linear) / 2)
    return a0, unity, second, crossing


def buffer_network(lna, buffer_sum, out):
    """Real a and b of buffer_sum = a lna + b out, from one complex point."""
    matrix = np.array([[lna.real, out.real], [lna.imag, out.imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        raise MeasureError("buffer network cannot be solved from this point")
    a, b = np.linalg.solve(matrix, np.array([buffer_sum.real, buffer_sum.imag]))
    if a <= 0 or b <= 0:
        raise MeasureError(f"buffer network gives a = {a:.3g} and b = {b:.3g}")
    return float(a), float(b)


def first_corner(chain, second):
    """Corner of one first-order high-pass that, in series with another at second, puts the -3 dB point
    of the two at chain."""
    share = 2 / (1 + (second / chain) ** 2) - 1
    if share <= 0:
        raise MeasureError(f"a corner at {second:.4g} Hz alone lies above the chain's edge at {chain:.4g} Hz")
    return chain * math.sqrt(share)


# NOISE

def noise_shape(frequency, density):
    """(white density, corner, slope) of en^2 (1 + (fc/f)^slope) fitted to input densities on a log scale.
    The slope is 1 for flicker noise and 2 for the noise of a resistor behind a capacitor."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 3 or np.any(density <= 0):
        raise MeasureError("too few or non-positive noise densities to fit")
    power = np.log(density ** 2)

    def residual(x):
        return np.log(np.exp(x[0]) * (1 + (np.exp(x[1]) / frequency) ** x[2])) - power

    floor = float(np.min(density ** 2))
    start = [math.log(floor), math.log(frequency[np.argmin(np.abs(density ** 2 - 2 * floor))]), 1.0]
    found = optimize.least_squares(residual, start, bounds=([-np.inf, math.log(frequency[0] / 100), 0.3], [np.inf, math.log(frequency[-1]), 3.0]))
    if not found.success:
        raise MeasureError(f"noise fit failed: {found.message}")
    return math.sqrt(math.exp(found.x[0])), math.exp(found.x[1]), float(found.x[2])


def model_card(name, parameters):
    lines = [f".model {name} duiker"]
    lines += [f"+ {key}={value:.6g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
