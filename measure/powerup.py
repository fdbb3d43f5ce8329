import argparse
import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, twopass  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run a power-up deck with the step caps and windows of the power-up pass, then its measurement.")
    parser.add_argument("deck", help="bench deck whose transients take their step cap from $step_cap")
    parser.add_argument("--post", help="measurement script run on the folder afterwards")
    arguments = parser.parse_args()

    try:
        folder, header, netlist = twopass.environment()
        title, circuit, control = twopass.split_deck((twopass.ROOT / arguments.deck).read_text())
        if not any("$step_cap" in line for line in control):
            raise MeasureError("the deck takes no $step_cap")
        print(twopass.stepped_down(folder, "run", lambda step_cap, stops: twopass.compose(
            title, header, netlist, circuit, [".control", f"set step_cap = {step_cap}", *control, ".endc"], twopass.window_lines(stops))))
    except MeasureError as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)

    if arguments.post:
        twopass.run_post(arguments.post, folder)


if __name__ == "__main__":
    main()
