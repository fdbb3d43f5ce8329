#!/usr/bin/env python3
"""Compare the DC points of two sign-off run trees, run folder by run folder and node by node.

The reference holds dc_NN.ic for each code. The other tree holds the same, or the operating point that
the deck itself wrote at that code: op_NN.ic (gain), op_dm_NN.ic (stability, no probe offset), or op.ic
and op_10mv.ic where the deck simulates one code."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, state  # noqa: E402


NAMES = ("dc_{code}.ic", "op_{code}.ic", "op_dm_{code}.ic", "op.ic", "op_10mv.ic")


def counterpart(folder, point, codes):
    """The file of folder that holds the DC point of the reference's point."""
    code = point.stem.removeprefix("dc_")
    names = NAMES if codes == 1 else NAMES[:3]
    for name in names:
        path = folder / name.format(code=code)
        if path.exists():
            return path
    raise MeasureError(f"{point.name}: file missing, nor any of {', '.join(name.format(code=code) for name in names[1:])}")


def compare(reference, candidate):
    """(worst difference in volts, its node) of two DC points that must hold the same nodes."""
    old, new = state.read(reference), state.read(candidate)
    if set(old) != set(new):
        only = sorted(set(old) ^ set(new))
        raise MeasureError(f"{candidate.name}: other nodes than the reference ({', '.join(only[:3])})")
    worst = max(old, key=lambda node: abs(old[node] - new[node]))
    return abs(old[worst] - new[worst]), worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", type=Path, help="spec folder of the reference run (BENCH/RUN/dc_NN.ic under it)")
    parser.add_argument("candidate", type=Path, help="spec folder of the run to compare")
    parser.add_argument("--limit-mv", type=float, default=1.0)
    arguments = parser.parse_args()

    folders = sorted({path.parent for path in arguments.reference.glob("*/*/dc_*.ic")})
    if not folders:
        sys.exit(f"compare_dc: no dc_NN.ic under {arguments.reference}")
    failed = 0
    print("| run | codes | worst mV | node |\n|---|---|---|---|")
    for folder in folders:
        run = folder.relative_to(arguments.reference)
        points = sorted(folder.glob("dc_*.ic"))
        try:
            worst = max(compare(point, counterpart(arguments.candidate / run, point, len(points))) for point in points)
        except MeasureError as error:
            print(f"| {run} | {len(points)} | | {error} |")
            failed += 1
            continue
        failed += worst[0] * 1e3 > arguments.limit_mv
        print(f"| {run} | {len(points)} | {worst[0] * 1e3:.3f} | {worst[1]} |")
    print(f"{len(folders) - failed} of {len(folders)} run folders within {arguments.limit_mv:g} mV at every node")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
