import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, cli, loop, wrdata  # noqa: E402
from measure.ratio import CODES  # noqa: E402

LOOPS = ("lna_dm", "lna_cm", "buf_dm", "buf_cm")
COLUMNS = {"frequency": "real", "v1": "complex", "i1": "complex", "v2": "complex", "i2": "complex"}


def measure(arguments):
    folder = cli.run_folder()
    figures = {}
    for name in LOOPS:
        margins = {}
        for code in CODES:
            path = folder / f"tian_{name}_{code:02d}.txt"
            data = wrdata.read(path, COLUMNS)
            gain = loop.return_ratio(data["v1"], data["i1"], data["v2"], data["i2"])
            try:
                margins[code] = loop.phase_margin(data["frequency"], gain)
            except MeasureError as error:
                raise MeasureError(f"{path.name}: {error}") from None
        figures[f"{name}_pm_deg"], figures[f"{name}_worst_code"] = loop.worst(margins)
    return figures


if __name__ == "__main__":
    parser = cli.parser("Phase margin of every loop over the 16 codes, by Tian's method.")
    cli.main(measure, parser.parse_args())
