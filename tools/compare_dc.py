#!/usr/bin/env python3
"""Compare the DC points (dc_NN.ic) of two sign-off run trees, run folder by run folder and node by node."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, state  # noqa: E402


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
            worst = max(compare(point, arguments.candidate / run / point.name) for point in points)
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
