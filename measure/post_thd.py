import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli, spectrum, wrdata  # noqa: E402
from measure.ratio import feedback_cap, twenty_db_code  # noqa: E402

STACK = ("tail", "pairp", "pairm", "cascodep", "cascodem", "pcascodep", "pcascodem", "loadp", "loadm")


def measure(arguments):
    folder = cli.run_folder()
    columns = {"time": "real", "vd": "real", "bb": "real", "cm": "real", "lna": "real", "lna_cm": "real"}
    data = wrdata.read(folder / "thd.txt", columns)
    time = data["time"]
    window = {"f0": arguments.f0, "cycles": arguments.cycles}
    figures = {
        "thd_pct": spectrum.thd_pct(time, data["vd"], **window),
        "lna_thd_pct": spectrum.thd_pct(time, data["lna"], **window),
        "bb_thd_pct": spectrum.thd_pct(time, data["bb"], **window),
        "cm_excursion_mv": 1e3 * spectrum.peak_to_peak(time, data["cm"], **window),
        "cm_error_mv": 1e3 * spectrum.mean(time, data["lna_cm"], **window),
    }

    margins = wrdata.read(folder / "headroom.txt", {"time": "real", **dict.fromkeys(STACK, "real")})
    least = {name: 1e3 * spectrum.window(margins["time"], margins[name], **window).min() for name in STACK}
    figures["lna_headroom_mv"] = min(least.values())
    for name in STACK:
        figures[f"headroom_{name}_mv"] = least[name]

    path = wrdata.read(folder / "dc_path.txt", {"time": "real", "dc_path": "real", "across_cf": "real"})
    capacitance = feedback_cap(arguments.code)
    figures["dc_path_thd_pct"] = spectrum.injected_thd_pct(path["time"], path["dc_path"], path["across_cf"], capacitance, **window)
    return figures


if __name__ == "__main__":
    parser = cli.parser("THD of the output and baseband by coherent FFT, and output CM excursion.")
    parser.add_argument("--f0", type=float, default=300e3, help="fundamental in Hz")
    parser.add_argument("--cycles", type=int, default=4, help="whole periods at the end of the record")
    parser.add_argument("--code", type=int, choices=range(16), default=twenty_db_code(), help="gain code of the run")
    cli.main(measure, parser.parse_args())
