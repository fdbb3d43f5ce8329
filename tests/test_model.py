import os
import re
import subprocess

import numpy as np
import pytest

from tests.postrun import ROOT

OSDI = ROOT / "build" / "model" / "duiker.osdi"
VDD = 1.2
FREQUENCY = 300e3
LOAD = 100e3

# SENSOR NETWORK, PER LEG
SENSOR_CAP = 200e-12
SENSOR_LEAK = 1e12
COUPLING_CAP = 10e-12
PIN_CAP = 1e-12
PIN_RES = 1e9

# The model's defaults that the closed forms use are repeated here, so a changed default fails.
DEFAULTS = {
    "cin": 2.3e-12, "cinb": 0.1e-12, "cf0": 0.155e-12,
    "cfb0": 0.052e-12, "cfb1": 0.104e-12, "cfb2": 0.208e-12, "cfb3": 0.416e-12,
    "csum0": 0.05e-12, "cota": 0.5e-12, "rdc": 1e9, "a0": 1.7e4, "gbw": 99e6, "fp2": 300e6,
    "c1": 0.25e-12, "c2": 0.125e-12, "rout": 50, "vcmb": 0.37, "idd": 70e-6,
}

# A large a0 alone keeps the loop gain at gbw / f, so the unity-gain frequencies go up as well.
IDEAL_LNA = {"a0": 1e9, "gbw": 1e12, "fp2": 1e14}
IDEAL_BUFFER = {"ab0": 1e9, "gbwb": 1e12, "fp2b": 1e14}
IDEAL = IDEAL_LNA | IDEAL_BUFFER

# ngspice exits 0 after most deck errors and ignores unknown model parameters with a warning
TROUBLE = re.compile(r"error|warning|unrecognized|stepping", re.IGNORECASE)


class DeckError(Exception):
    pass


@pytest.fixture(scope="module")
def osdi():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert OSDI.is_file()
    return OSDI


def deck(library, code, parameters, analysis):
    pins = "\n".join(f"VG{bit} g{bit} 0 {VDD if code >> bit & 1 else 0}" for bit in range(4))
    values = " ".join(f"{name}={value!r}" for name, value in parameters.items())
    return f"""duiker behavioural model check
VDD vdd 0 {VDD}
VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
CPP srcp xdp {SENSOR_CAP!r}
CPN srcn xdn {SENSOR_CAP!r}
RLP xdp 0 {SENSOR_LEAK!r}
RLN xdn 0 {SENSOR_LEAK!r}
CDP xdp inp {COUPLING_CAP!r}
CDN xdn inn {COUPLING_CAP!r}
RCP inp 0 {PIN_RES!r}
RCN inn 0 {PIN_RES!r}
CXP inp 0 {PIN_CAP!r}
CXN inn 0 {PIN_CAP!r}
{pins}
NDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker_model
RLOAD outp outn {LOAD!r}
.model duiker_model duiker {values}

.control
pre_osdi {library}
set num_threads=1
{analysis}
.endc
.end
"""


def simulate(folder, library, code, parameters, analysis, names):
    """Run the deck and return the printed values of NAMES, or raise DeckError."""
    path = folder / f"code{code:02d}.cir"
    path.write_text(deck(library, code, parameters, analysis))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    (folder / f"code{code:02d}.log").write_text(log)
    if result.returncode != 0 or TROUBLE.search(log):
        raise DeckError(log)
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise DeckError(f"{name} printed {len(found)} times\n{log}")
        values[name] = float(found[0])
    return values


AC = """ac lin 1 300k 300k
let h = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
let h_re = real(h)
let h_im = imag(h)
print h_re h_im"""


def measured_gain(folder, library, code, parameters):
    values = simulate(folder, library, code, parameters, AC, ["h_re", "h_im"])
    return complex(values["h_re"], values["h_im"])


# CLOSED FORMS

def feedback_cap(code, model=DEFAULTS):
    return model["cf0"] + sum(model[f"cfb{bit}"] for bit in range(4) if not code >> bit & 1)


def series(first, second):
    return first * second / (first + second)


def pin_network(model):
    """Per leg at 300 kHz: current into a shorted inp per source volt, and admittance from inp to ground."""
    s = 2j * np.pi * FREQUENCY
    sensor = s * SENSOR_CAP + 1 / SENSOR_LEAK
    drive = s * SENSOR_CAP / sensor * series(sensor, s * COUPLING_CAP)
    shunt = s * (PIN_CAP + model["cinb"]) + 1 / PIN_RES
    admittance = series(sensor, s * COUPLING_CAP) + shunt
    return drive, admittance


def buffer_and_load(model):
    s = 2j * np.pi * FREQUENCY
    return s * model["c1"] / (s * model["c2"] + 1 / model["rdc"]) * LOAD / (LOAD + 2 * model["rout"])


def ideal_gain(code, model=DEFAULTS):
    """Differential gain with both summing nodes held at virtual ground."""
    s = 2j * np.pi * FREQUENCY
    drive, admittance = pin_network(model)
    divider = drive / (admittance + s * model["cin"])
    lna = s * model["cin"] / (s * feedback_cap(code, model) + 1 / model["rdc"])
    return divider * lna * buffer_and_load(model)


def feedback_factor(code, model=DEFAULTS):
    """LNA loop, with C_in seeing the pin network rather than ground."""
    s = 2j * np.pi * FREQUENCY
    _, admittance = pin_network(model)
    ground = series(s * model["cin"], admittance) + s * (model["csum0"] + model["cota"])
    feedback = s * feedback_cap(code, model) + 1 / model["rdc"]
    return feedback / (feedback + ground)


def ideal_noise_gain(code, model=DEFAULTS):
    """From the LNA OTA input to the differential output with both loops ideal."""
    return buffer_and_load(model) / feedback_factor(code, model)


def open_loop(model=DEFAULTS):
    a0, gbw, fp2 = model["a0"], model["gbw"], model["fp2"]
    pole = gbw / np.sqrt(a0**2 / (1 + (gbw / fp2) ** 2) - 1)
    return a0 / ((1 + 1j * FREQUENCY / pole) * (1 + 1j * FREQUENCY / fp2))


def db(value):
    return 20 * np.log10(abs(value))


# TESTS

@pytest.mark.parametrize("code", [15, 0])
def test_ideal_loop_gain_is_the_capacitor_ratio(tmp_path, osdi, code):
    gain = measured_gain(tmp_path, osdi, code, IDEAL)
    expected = ideal_gain(code, DEFAULTS | IDEAL)
    assert db(gain) == pytest.approx(db(expected), abs=0.01)
    # outp follows inp
    assert np.degrees(np.angle(gain / expected)) == pytest.approx(0, abs=0.5)


def test_finite_lna_gain_loses_what_the_loop_gain_predicts(tmp_path, osdi):
    model = DEFAULTS | IDEAL_BUFFER
    estimate = -db(1 / (1 + 1 / (open_loop(model) * feedback_factor(15, model))))
    shortfall = db(ideal_gain(15, model)) - db(measured_gain(tmp_path, osdi, 15, IDEAL_BUFFER))
    assert estimate > 0.01
    assert shortfall == pytest.approx(estimate, rel=0.1)


def test_code_0_is_lower_by_the_feedback_ratio(tmp_path, osdi):
    highest = measured_gain(tmp_path, osdi, 15, {})
    lowest = measured_gain(tmp_path, osdi, 0, {})
    assert db(highest) - db(lowest) == pytest.approx(db(feedback_cap(0) / feedback_cap(15)), abs=0.05)


def test_output_noise_follows_the_noise_gain(tmp_path, osdi):
    parameters = IDEAL | {"en": 10e-9, "fc": 1.0, "enb": 0.0}
    analysis = "noise v(outp,outn) vsp lin 1 300k 300k\nsetplot noise1\nprint onoise_spectrum"
    noise = simulate(tmp_path, osdi, 15, parameters, analysis, ["onoise_spectrum"])["onoise_spectrum"]
    expected = 10e-9 * abs(ideal_noise_gain(15, DEFAULTS | parameters))
    assert db(noise) == pytest.approx(db(expected), abs=0.1)


def test_operating_point(tmp_path, osdi):
    values = simulate(tmp_path, osdi, 15, {}, "op\nprint v(outp) v(outn) i(vdd)", ["v(outp)", "v(outn)", "i(vdd)"])
    assert values["v(outp)"] == pytest.approx(DEFAULTS["vcmb"], abs=1e-3)
    assert values["v(outn)"] == pytest.approx(DEFAULTS["vcmb"], abs=1e-3)
    assert -values["i(vdd)"] == pytest.approx(DEFAULTS["idd"], rel=1e-3)


def test_missing_library_fails(tmp_path):
    with pytest.raises(DeckError):
        measured_gain(tmp_path, tmp_path / "absent.osdi", 15, {})


def test_unknown_parameter_fails(tmp_path, osdi):
    with pytest.raises(DeckError):
        measured_gain(tmp_path, osdi, 15, {"gain": 3.0})


def test_missing_value_fails(tmp_path, osdi):
    with pytest.raises(DeckError):
        simulate(tmp_path, osdi, 15, {}, "op", ["v(outp)"])
