import re
import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli, noise  # noqa: E402


def measure(arguments):
    vectors = noise.read(cli.run_folder() / "contributions.txt")
    shares = noise.contributions(vectors)
    figures = {}
    for rank, (device, share) in enumerate(noise.largest(shares), start=1):
        print(f"noise contributor {rank}: {device} {100 * share:.1f}%", file=sys.stderr)
        name = re.sub(r"\W", "_", device)
        figures[f"share_{name}_pct"] = 100 * share
    return figures


if __name__ == "__main__":
    cli.main(measure, cli.parser("Five largest contributors to the output noise at the analysed frequency.").parse_args())
