"""The datasheet's curves, drawn from a sign-off run tree and a tree that ran make sweep and make range."""
import argparse
import datetime
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import range as dynamic_range  # noqa: E402
import sweep  # noqa: E402
from measure import MeasureError, fit, wrdata  # noqa: E402
from measure.gain import magnitude_db  # noqa: E402
from measure.post_model import SPECTRUM, SWEEP  # noqa: E402
from measure.ratio import CODES  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
GAIN = {"frequency": "real", "h": "complex"}
STARTUP = {"time": "real", "vdd": "real", "ref": "real", "src": "real", "out": "real"}
EXTRACTED = "transistors, fbarray, lna_ota and lna_cmfb extracted"
SIZE = (6.4, 4.0)
DPI = 100


def provenance(tree, marker):
    """Commit of a run tree and the time of one of its outputs, for the footer of a plot."""
    commit, changed, _ = sweep.provenance(tree)
    stamp = datetime.datetime.fromtimestamp(marker.stat().st_mtime, datetime.timezone.utc)
    return f"{sweep.commit_phrase(commit, changed)}, {stamp:%Y-%m-%d %H:%M} UTC"


def finish(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.025 * (1 + footer.count("\n")), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# GAIN AT EVERY CODE
def gain_plot(spec, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for code in CODES:
        data = wrdata.read(spec / "gain" / "tt" / f"gain_{code:02d}.txt", GAIN)
        axes.semilogx(data["frequency"], magnitude_db(data["h"]), color=plt.cm.viridis(code / 15), linewidth=1)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="Gain at codes 0 to 15, tt, 1.2 V, 27 C", ylim=(-10, 32))
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, out / "gain.png", f"gain bench, {EXTRACTED}; sign-off run of {run}")


def sweep_plot(model_tree, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for code in (0, 15):
            data = wrdata.read(model_tree / "build" / "sweep" / corner / f"sweep_{code:02d}.txt", GAIN)
            label = corner if code == 15 else None
            axes.semilogx(data["frequency"], magnitude_db(data["h"]), color=COLOURS[corner], linewidth=1, label=label)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title="Model gain at codes 0 and 15, three corners", ylim=(-10, 32))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, out / "sweep.png", f"make sweep, Verilog-A model fitted at each corner; {run}")


# INPUT-REFERRED NOISE
def noise_plot(spec, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "model" / corner
        noise = wrdata.read(folder / "noise_out.txt", SPECTRUM)
        response = wrdata.read(folder / "sweep.txt", SWEEP)
        chain = np.array([abs(fit.interpolate(response["frequency"], response["out"] / response["source"], frequency))
                          for frequency in noise["frequency"]])
        axes.loglog(noise["frequency"], 1e9 * noise["onoise_spectrum"] / chain, color=COLOURS[corner], label=corner)
    axes.axhline(25, color="0.3", linestyle="--", linewidth=0.8)
    axes.text(1.2e3, 26.5, "limit at 300 kHz, 25 nV/rtHz", fontsize=7, color="0.3")
    axes.axvline(300e3, color="0.6", linewidth=0.6)
    axes.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)", title="Input-referred noise at code 15")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, out / "noise.png", f"model bench .noise, {EXTRACTED}; sign-off run of {run}")


# DISTORTION AGAINST AMPLITUDE
def thd_plot(spec, model_tree, out, runs):
    figure, axes = plt.subplots(figsize=SIZE)
    points = []
    for amplitude in dynamic_range.AMPLITUDES_MV:
        record = model_tree / "build" / "range" / "tt" / f"tran_{amplitude:02d}mv" / "record.txt"
        points.append(dynamic_range.measure_record(record, amplitude))
    axes.loglog([point.amplitude_mv for point in points], [point.thd_pct for point in points], "o-",
                color="tab:blue", label="model, tt, with its noise")
    for corner in CORNERS:
        value = spec_value(spec, "thd", corner)
        axes.loglog([30], [value], "s", color=COLOURS[corner], label=f"transistors, {corner}, 1.08 V")
    axes.axhline(1, color="0.3", linestyle="--", linewidth=0.8)
    axes.set(xlabel="input amplitude (mV peak)", ylabel="THD (%)", title=f"THD at code {dynamic_range.CODE}, 300 kHz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, out / "thd.png", f"model: make range, {runs[1]}\ntransistors: thd bench, {EXTRACTED}, sign-off run of {runs[0]}")


def spec_value(spec, row, corner):
    for line in (spec / "values.csv").read_text().splitlines()[1:]:
        name, where, value = line.split(",")[:3]
        if name == row and where.split()[0] == corner:
            return float(value)
    raise MeasureError(f"values.csv has no {row} at {corner}")


# POWER-UP
def powerup_plot(spec, out, run):
    figure, (supply, reference, output) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        data = wrdata.read(spec / "startup" / corner / "startup_fast.txt", STARTUP)
        time = 1e6 * data["time"]
        supply.plot(time, data["vdd"], color=COLOURS[corner], linewidth=0.8, label=corner)
        reference.plot(time, 1e3 * data["ref"], color=COLOURS[corner], linewidth=0.8)
        output.plot(time, 1e3 * data["out"], color=COLOURS[corner], linewidth=0.5)
    supply.set(ylabel="vdd (V)", title="Power-up with a 1 us supply ramp, code 12, 1 mV at 300 kHz")
    reference.set(ylabel="reference (mV)")
    output.set(ylabel="output (mV)", xlabel="time (us)", xlim=(0, 100))
    supply.legend(fontsize=7, loc="lower right")
    for axes in (supply, reference, output):
        axes.grid(True, linewidth=0.3)
    finish(figure, out / "powerup.png", f"startup bench, {EXTRACTED}; sign-off run of {run}")


# SHEETS
SYMBOL_REACH = 150   # schematic units around a symbol's origin that its body and texts can take
CHARACTER = 25       # width of one character at text size 1
LINE = 50            # height of one text line at text size 1


def sheet_area(path, margin=60, pixels=2000):
    """Area of a sheet, texts included, as print svg takes it: width, height, x1, y1, x2, y2.

    xschem's own full view leaves out the extent of text, which cuts long comments at the edge.
    """
    left = top = math.inf
    right = bottom = -math.inf

    def cover(x1, y1, x2, y2):
        nonlocal left, top, right, bottom
        left, right = min(left, x1, x2), max(right, x1, x2)
        top, bottom = min(top, y1, y2), max(bottom, y1, y2)

    text = Path(path).read_text()
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        cover(*map(float, match.groups()))
    for match in re.finditer(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.M):
        x, y = map(float, match.groups())
        cover(x - SYMBOL_REACH, y - SYMBOL_REACH, x + SYMBOL_REACH, y + SYMBOL_REACH)
    for match in re.finditer(r"^T \{([^}]*)\} (\S+) (\S+) \S+ \S+ (\S+) (\S+)", text, re.M):
        lines = match[1].split("\n")
        x, y, width, height = map(float, match.groups()[1:])
        cover(x, y, x + CHARACTER * width * max(map(len, lines)), y + LINE * height * len(lines))
    if not math.isfinite(left):
        raise MeasureError(f"{path} has nothing drawn")
    left, top, right, bottom = left - margin, top - margin, right + margin, bottom + margin
    # one page width for every sheet, so that lines come out equally thick in the trimmed pictures
    scale = pixels / (right - left)
    return (pixels, round(scale * (bottom - top)), left, top, right, bottom)


def trim(path, margin=20, longest=2000, colours=64):
    """Crops the white border of a rendered sheet, since xschem exports the whole window, then
    scales it to a longest side and a palette that keep the file small."""
    from PIL import Image, ImageOps

    with Image.open(path) as rendered:
        image = rendered.convert("RGB")
    box = ImageOps.invert(image).point(lambda level: 255 if level > 5 else 0).getbbox()
    if box is None:
        raise MeasureError(f"{path} is blank")
    left, top, right, bottom = box
    image = image.crop((max(left - margin, 0), max(top - margin, 0),
                        min(right + margin, image.width), min(bottom + margin, image.height)))
    scale = min(1.0, longest / max(image.size))
    if scale < 1:
        image = image.resize((round(image.width * scale), round(image.height * scale)), Image.LANCZOS)
    image.quantize(colours).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots into doc/plots/.")
    parser.add_argument("--trim", type=Path, help="crop the border of one rendered sheet and stop")
    parser.add_argument("--sheet-area", type=Path, help="print the area of one sheet for xschem's print svg and stop")
    parser.add_argument("--run", type=Path, default=ROOT, help="tree whose build/signoff/duiker holds a whole sign-off run")
    parser.add_argument("--model-run", type=Path, default=ROOT, help="tree that ran make sweep and make range")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    spec = arguments.run.resolve() / "build" / "signoff" / "duiker" / "spec"
    model_tree = arguments.model_run.resolve()
    try:
        if arguments.trim:
            trim(arguments.trim)
            return
        if arguments.sheet_area:
            print(" ".join(f"{value:g}" for value in sheet_area(arguments.sheet_area)))
            return
        arguments.out.mkdir(parents=True, exist_ok=True)
        run = provenance(arguments.run, spec.parent / "report.json")
        model_run = provenance(model_tree, model_tree / "build" / "sweep" / "figures.csv")
        gain_plot(spec, arguments.out, run)
        sweep_plot(model_tree, arguments.out, model_run)
        noise_plot(spec, arguments.out, run)
        thd_plot(spec, model_tree, arguments.out, (run, provenance(model_tree, model_tree / "build" / "range" / "tt")))
        powerup_plot(spec, arguments.out, run)
    except (MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
