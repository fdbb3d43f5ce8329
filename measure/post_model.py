import math
import os
import sys
from pathlib import Path

import numpy as np

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, cli, fit, gain, printed_pairs, state, twopass, wrdata  # noqa: E402
from measure.ratio import CODES  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "duiker.osdi"
CARD = "duiker_fit.spice"
SWEEP = {"frequency": "real", "source": "complex", "lna": "complex", "sum": "complex", "buffer_sum": "complex", "out": "complex"}
POINT = {"frequency": "real", "h": "complex"}
SPECTRUM = {"frequency": "real", "onoise_spectrum": "real"}
BUFFER_FEEDBACK = 0.125e-12  # C2, one 9 um cap_cmim unit
NOISE_BAND = (10e3, 1e6)  # where the LNA's noise gain is flat


def density(data, frequency):
    """Noise density at one frequency, interpolated on log scales."""
    return float(np.exp(np.interp(math.log10(frequency), np.log10(data["frequency"]), np.log(data["onoise_spectrum"]))))


def single(path, columns):
    data = wrdata.read(path, columns, min_rows=1)
    if data["frequency"].size != 1 or abs(data["frequency"][0] / fit.TEST_FREQUENCY - 1) > 1e-6:
        raise MeasureError(f"{path.name}: expected one point at {fit.TEST_FREQUENCY:g} Hz")
    return data


def printed(path, names):
    """Values of 'name = value' lines that ngspice's print wrote."""
    values = printed_pairs(path)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path.name}: no {', '.join(missing)}")
    repeated = [name for name in names if len(values[name]) != 1]
    if repeated:
        raise MeasureError(f"{path.name}: {', '.join(repeated)} printed more than once")
    return {name: values[name][0] for name in names}


def ngspice(folder, name, deck, extra=()):
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    title, circuit, control = twopass.split_deck((ROOT / deck).read_text())
    text = twopass.compose(title, header, netlist, circuit, [".control", *control, ".endc"], extra)
    return twopass.timed(name, twopass.run_ngspice, folder, name, text)


# NETWORK RUN

def network(folder, levels):
    extra = [f".param sum_level={levels['xdut.xlna.sump']:.6g} out_level={levels['xdut.lnap']:.6g} "
             f"park_level={levels['xdut.xlna.lsp']:.6g}"]
    ngspice(folder, "network", "benches/network.sp", extra)
    runs = {}
    for code in CODES:
        source = single(folder / f"network_source_{code:02d}.txt",
                        {"frequency": "real", "current": "complex", "input": "complex", "coupling": "complex"})
        output = single(folder / f"network_output_{code:02d}.txt", {"frequency": "real", "current": "complex"})
        itself = single(folder / f"network_self_{code:02d}.txt", {"frequency": "real", "current": "complex"})
        runs[code] = (source["current"][0], source["input"][0], source["coupling"][0], output["current"][0], itself["current"][0])
    return fit.network(runs, *fit.sensor((ROOT / "benches" / "testbed.spice").read_text()))


# FIT

def parameters(folder, sweep, chain):
    """The model's parameters and the fitted figures, from the run's files, its code-15 sweep and the
    chain's response in it."""
    levels = state.read(folder / "op_15.ic")
    array = network(folder, levels)
    frequency = sweep["frequency"]
    figures = {}

    # LNA loop
    a0, gbw, fp2, crossing = fit.two_pole(frequency, -sweep["lna"] / sweep["sum"])
    at = fit.TEST_FREQUENCY
    source, lna, summing = (fit.interpolate(frequency, sweep[name], at) for name in ("source", "lna", "sum"))
    omega = 2 * math.pi * at
    feedback, total = array["feedback"][15], array["total"][15]
    # what the OTA side hangs on the summing node, from the node's balance in the chain
    ota_side = (array["source"][15] * source + 1j * omega * feedback * lna) / summing - 1j * omega * total
    cota = ota_side.imag / omega

    # buffer loop
    ab0, gbwb, fp2b, buffer_crossing = fit.two_pole(frequency, buffer_sign(sweep) * sweep["out"] / sweep["buffer_sum"])
    a, b = fit.buffer_network(lna, fit.interpolate(frequency, sweep["buffer_sum"], at), fit.interpolate(frequency, sweep["out"], at))
    c2 = BUFFER_FEEDBACK
    c1 = c2 * a / b
    cbs = c2 / b - c1 - c2

    # lower corners
    # The buffer's own edge comes from its transfer. Its response rises about 5 dB near 2 kHz, which
    # pulls the chain's edge under the LNA's, so the LNA's DC path is set to give the chain's edge
    # together with the buffer's single pole.
    chain_lower = chain.lower_hz
    buffer_lower = gain.response(frequency, sweep["out"] / sweep["lna"]).lower_hz
    if chain_lower is None or buffer_lower is None:
        raise MeasureError("no lower -3 dB point at code 15")
    lower = fit.first_corner(chain_lower, buffer_lower)
    rdc = 1 / (2 * math.pi * lower * feedback)
    rdcb = 1 / (2 * math.pi * buffer_lower * c2)

    # noise, all of the LNA's referred to the OTA input through the network's noise gain
    lna_noise = wrdata.read(folder / "noise_lna.txt", SPECTRUM)
    out_noise = wrdata.read(folder / "noise_out.txt", SPECTRUM)
    noise_gain = (total + cota) / feedback
    band = (lna_noise["frequency"] >= NOISE_BAND[0]) & (lna_noise["frequency"] <= NOISE_BAND[1])
    en, fc, fexp = fit.noise_shape(lna_noise["frequency"][band], lna_noise["onoise_spectrum"][band] / noise_gain)
    # the shape comes from the band, the level from the test frequency
    en *= density(lna_noise, at) / noise_gain / (en * math.sqrt(1 + (fc / at) ** fexp))
    buffer_gain = abs(fit.interpolate(frequency, sweep["out"] / sweep["lna"], at))
    own = density(out_noise, at) ** 2 - (buffer_gain * density(lna_noise, at)) ** 2
    enb = math.sqrt(max(own, 0.0)) * b

    # swing, levels and supply
    swing = printed(folder / "swing.txt", ["buffer_low", "buffer_high", "lna_low", "lna_high", "supply"])
    vlim, vlna = min(swing["buffer_low"], swing["buffer_high"]), min(swing["lna_low"], swing["lna_high"])
    if vlim <= 0 or vlna <= 0:
        raise MeasureError(f"no swing at rest (buffer {vlim:.3f} V, LNA {vlna:.3f} V)")
    vcml = (levels["xdut.lnap"] + levels["xdut.lnan"]) / 2
    vcmb = (levels["outp"] + levels["outn"]) / 2
    vos = -(levels["xdut.lnap"] - levels["xdut.lnan"])

    model = {key: array[key] for key in ("cin", "cinb", "cf0", "cfb0", "cfb1", "cfb2", "cfb3", "csum0", "csb0", "csb1", "csb2", "csb3")}
    model.update(cota=cota, rdc=rdc, a0=a0, gbw=gbw, fp2=fp2, vcml=vcml, vos=vos, vlna=vlna,
                 c1=c1, c2=c2, cbs=cbs, ab0=ab0, gbwb=gbwb, fp2b=fp2b, vcmb=vcmb, vlim=vlim, rout=1.0,
                 rdcb=rdcb, en=en, fc=fc, fexp=fexp, enb=enb, idd=swing["supply"])
    figures.update(cin_ff=1e15 * array["cin"], cf0_ff=1e15 * array["cf0"], cota_ff=1e15 * cota,
                   feedback_fit_pct=100 * array["feedback_spread"], ota_dc_gain_db=20 * math.log10(a0),
                   ota_gbw_mhz=crossing / 1e6, ota_fit_gbw_mhz=gbw / 1e6, ota_pole2_mhz=fp2 / 1e6, buffer_dc_gain_db=20 * math.log10(ab0),
                   buffer_gbw_mhz=buffer_crossing / 1e6, buffer_fit_gbw_mhz=gbwb / 1e6, buffer_pole2_mhz=fp2b / 1e6, buffer_ratio=a / b, rdc_gohm=rdc / 1e9, en_nv=1e9 * en,
                   noise_corner_khz=fc / 1e3, noise_slope=fexp, enb_nv=1e9 * enb, swing_mv=1e3 * vlim, lna_swing_mv=1e3 * vlna)
    return model, figures


def buffer_sign(sweep):
    """The buffer's open loop is taken positive at its plateau, whichever way its input is named."""
    plateau = fit.interpolate(sweep["frequency"], sweep["out"] / sweep["buffer_sum"], fit.PLATEAU)
    return 1 if plateau.real > 0 else -1


# COMPARISON

def transistor_gains(folder):
    return {code: abs(single(folder / f"point_{code:02d}.txt", POINT)["h"][0]) for code in CODES}


def measure(arguments):
    folder = cli.run_folder()
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL.relative_to(ROOT)} is missing (make model)")
    sweep = wrdata.read(folder / "sweep.txt", SWEEP)
    transistor = gain.response(sweep["frequency"], sweep["out"] / sweep["source"])
    model, figures = parameters(folder, sweep, transistor)
    (folder / CARD).write_text(fit.model_card("duiker_fit", model))
    ngspice(folder, "model", "benches/model_run.sp")

    transistors = transistor_gains(folder)
    models = {code: abs(single(folder / f"model_point_{code:02d}.txt", POINT)["h"][0]) for code in CODES}
    errors = {code: 20 * math.log10(models[code] / transistors[code]) for code in CODES}
    worst = max(errors, key=lambda code: abs(errors[code]))

    model_sweep = wrdata.read(folder / "model_sweep.txt", POINT)
    behaviour = gain.response(model_sweep["frequency"], model_sweep["h"])
    upper, model_upper = transistor.upper_hz, behaviour.upper_hz
    if upper is None or model_upper is None or behaviour.lower_hz is None:
        raise MeasureError("no -3 dB point of the model at code 15")

    out_noise = wrdata.read(folder / "noise_out.txt", SPECTRUM)
    at = fit.TEST_FREQUENCY
    transistor_noise = density(out_noise, at) / transistors[15]
    model_noise = printed(folder / "model_noise.txt", ["onoise_spectrum"])["onoise_spectrum"] / models[15]

    return {"gain_match_db": abs(errors[worst]), "gain_match_code": worst,
            "bw_match_pct": 100 * abs(model_upper / upper - 1),
            "noise_match_db": abs(20 * math.log10(model_noise / transistor_noise)),
            "bw_mhz": upper / 1e6, "model_bw_mhz": model_upper / 1e6,
            "flow_khz": transistor.lower_hz / 1e3, "model_flow_khz": behaviour.lower_hz / 1e3,
            "vn_nv": 1e9 * transistor_noise, "model_vn_nv": 1e9 * model_noise, **figures}


if __name__ == "__main__":
    cli.main(measure, cli.parser("Model fitted from the block runs of this run folder, against the transistors.").parse_args())
