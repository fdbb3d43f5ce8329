import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import burst, cli, wrdata  # noqa: E402
from measure.ratio import ratio_db, twenty_db_code  # noqa: E402


COLUMNS = {"time": "real", "src": "real", "out": "real"}


def measure(arguments):
    folder = cli.run_folder()
    figures = {}
    for suffix, name in (("", "chain.txt"), ("_30mv", "chain_30mv.txt")):
        data = wrdata.read(folder / name, COLUMNS)
        gain_db = burst.burst_gain_db(data["time"], data["src"], data["out"])
        figures[f"gain{suffix}_db"] = gain_db
        figures[f"err{suffix}_db"] = abs(gain_db - ratio_db(arguments.code))
    return figures


if __name__ == "__main__":
    parser = cli.parser("Gain of the echo burst at the test frequency.")
    parser.add_argument("--code", type=int, choices=range(16), default=twenty_db_code(), help="gain code of the run")
    cli.main(measure, parser.parse_args())
