import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli, oplog  # noqa: E402


def measure(arguments):
    return {"op_fallbacks": oplog.check(cli.run_folder())}


if __name__ == "__main__":
    cli.main(measure, cli.parser("Fail a run whose operating point fell back to a transient one.").parse_args())
