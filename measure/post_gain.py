import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli, gain, wrdata  # noqa: E402
from measure.ratio import CODES  # noqa: E402


def measure(arguments):
    folder = cli.run_folder()
    responses = {}
    for code in CODES:
        data = wrdata.read(folder / f"gain_{code:02d}.txt", {"frequency": "real", "h": "complex"})
        responses[code] = gain.response(data["frequency"], data["h"])
    return gain.summary(responses)


if __name__ == "__main__":
    parser = cli.parser("Gain, error against the capacitor ratio and band edges over the 16 codes.")
    cli.main(measure, parser.parse_args())
