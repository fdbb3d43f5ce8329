import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, cli, step, wrdata  # noqa: E402

STEP_AT = 20e-6
SMALLEST_MV = 0.2


def measure(arguments):
    data = wrdata.read(cli.run_folder() / "clamp_step.txt", {"time": "real", "vctls": "real"})
    percent, change = step.overshoot(data["time"], data["vctls"], STEP_AT)

    # Where the clamp sits at vdd the step moves nothing, and there is no loop to judge.
    if abs(1e3 * change) < SMALLEST_MV:
        raise MeasureError(f"vctls moved {1e3 * change:.3f} mV after the step, so the clamp does not act here")
    return {"overshoot_pct": percent, "step_mv": 1e3 * change}


if __name__ == "__main__":
    cli.main(measure, cli.parser("Overshoot of vctls after a step in the follower-current clamp's target.").parse_args())
