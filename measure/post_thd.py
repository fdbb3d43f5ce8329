import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli, spectrum, wrdata  # noqa: E402


def measure(arguments):
    columns = {"time": "real", "vd": "real", "bb": "real", "cm": "real"}
    data = wrdata.read(cli.run_folder() / "thd.txt", columns)
    time = data["time"]
    window = {"f0": arguments.f0, "cycles": arguments.cycles}
    return {
        "thd_pct": spectrum.thd_pct(time, data["vd"], **window),
        "bb_thd_pct": spectrum.thd_pct(time, data["bb"], **window),
        "cm_excursion_mv": 1e3 * spectrum.peak_to_peak(time, data["cm"], **window),
    }


if __name__ == "__main__":
    parser = cli.parser("THD of the output and baseband by coherent FFT, and output CM excursion.")
    parser.add_argument("--f0", type=float, default=300e3, help="fundamental in Hz")
    parser.add_argument("--cycles", type=int, default=4, help="whole periods at the end of the record")
    cli.main(measure, parser.parse_args())
