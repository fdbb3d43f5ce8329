import cmath
import math
import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, cli, gain, loop, wrdata  # noqa: E402
from measure.ratio import CODES  # noqa: E402

PROBES = {"frequency": "real", "v1": "complex", "i1": "complex", "v2": "complex", "i2": "complex"}


def loop_at(path, frequency=300e3):
    """Magnitude and phase in degrees of the loop gain from a Tian probe run at one frequency."""
    data = wrdata.read(path, PROBES, min_rows=1)
    if data["frequency"].size != 1 or abs(data["frequency"][0] / frequency - 1) > 1e-6:
        raise MeasureError(f"{path.name}: expected one point at {frequency:g} Hz")
    value = loop.return_ratio(data["v1"], data["i1"], data["v2"], data["i2"])[0]
    if value == 0:
        raise MeasureError(f"{path.name}: loop gain is exactly zero")
    return abs(value), math.degrees(cmath.phase(value))


def measure(arguments):
    folder = cli.run_folder()
    responses = {}
    for code in CODES:
        data = wrdata.read(folder / f"gain_{code:02d}.txt", {"frequency": "real", "h": "complex"})
        responses[code] = gain.response(data["frequency"], data["h"])
    figures = gain.summary(responses)
    for code in CODES:
        magnitude, phase = loop_at(folder / f"loop_{code:02d}.txt")
        figures[f"loop_{code:02d}_mag"] = magnitude
        figures[f"loop_{code:02d}_deg"] = phase
    return figures


if __name__ == "__main__":
    parser = cli.parser("Gain, error against the capacitor ratio and band edges over the 16 codes.")
    cli.main(measure, parser.parse_args())
