import argparse
import re
import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, twopass  # noqa: E402


RAMP = re.compile(r"\*\s+[0-9A-Z ]*RAMP\s*$")


def ramps(control):
    """The control lines of each ramp: what comes before the first '* ... RAMP' comment, then each section."""
    starts = [index for index, line in enumerate(control) if RAMP.match(line)]
    if not starts:
        return [control]
    preamble = control[:starts[0]]
    return [preamble + control[start:end] for start, end in zip(starts, starts[1:] + [len(control)])]


def main():
    parser = argparse.ArgumentParser(description="Run a power-up deck with the step caps and windows of the power-up pass, "
                                     "each section of its control headed '* ... RAMP' as a run of its own, then its measurement.")
    parser.add_argument("deck", help="bench deck whose transients take their step cap from $step_cap")
    parser.add_argument("--post", help="measurement script run on the folder afterwards")
    arguments = parser.parse_args()

    try:
        folder, header, netlist = twopass.environment()
        title, circuit, control = twopass.split_deck((twopass.ROOT / arguments.deck).read_text())
        if not any("$step_cap" in line for line in control):
            raise MeasureError("the deck takes no $step_cap")

        # A stop in one ramp then costs a run of that ramp alone. The first run's log is run.log, which
        # the post checks.
        for index, lines in enumerate(ramps(control)):
            name = "run" if index == 0 else f"run_{index + 1}"
            print(twopass.stepped_down(folder, name, lambda step_cap, stops: twopass.compose(
                title, header, netlist, circuit, [".control", f"set step_cap = {step_cap}", *lines, ".endc"], twopass.window_lines(stops))))
    except MeasureError as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)

    if arguments.post:
        twopass.run_post(arguments.post, folder)


if __name__ == "__main__":
    main()
