import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, cli, startup, wrdata  # noqa: E402
from measure.ratio import ratio_db, twenty_db_code  # noqa: E402


def one_ramp(path, code):
    columns = {"time": "real", "vdd": "real", "ref": "real", "src": "real", "out": "real"}
    data = wrdata.read(path, columns)
    time = data["time"]

    supply_good = startup.supply_good(time, data["vdd"])
    settled = startup.reference_settled(time, data["ref"], supply_good)
    try:
        ready = 1e6 * max(0.0, startup.ready(time, data["src"], data["out"], ratio_db(code)) - supply_good)
    except MeasureError as error:
        ready = f"{path.name}: {error}"
    return 1e6 * (settled - supply_good), ready


def measure(arguments):
    folder = cli.run_folder(operating_point=False)
    ramps = [one_ramp(folder / name, arguments.code) for name in arguments.files]
    figures = {"start_us": max(start for start, _ in ramps)}

    # A ramp whose output never reaches the gain leaves ready_us out, so its row fails for want of a
    # figure while the reference start-up is still judged.
    unready = [ready for _, ready in ramps if isinstance(ready, str)]
    if unready:
        print(f"ready_us not measured: {'; '.join(unready)}", file=sys.stderr)
    else:
        figures["ready_us"] = max(ready for _, ready in ramps)
    return figures


if __name__ == "__main__":
    parser = cli.parser("Reference start-up time and time to a settled 300 kHz gain after power-on.")
    parser.add_argument("--code", type=int, choices=range(16), default=twenty_db_code(), help="gain code of the run")
    parser.add_argument("files", nargs="*", default=["startup.txt"], help="one record per supply ramp; the worst is printed")
    cli.main(measure, parser.parse_args())
