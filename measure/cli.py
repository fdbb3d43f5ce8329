import argparse
import os
import sys
from pathlib import Path

from measure import MeasureError, oplog


NODE_ERRORS = {}


def run_folder(operating_point=True):
    """The run's folder, once its log and, where it has one, its operating point pass the checks."""
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    oplog.check(folder)
    if operating_point:
        NODE_ERRORS[folder] = oplog.check_nodes(folder)
    return folder


def parser(description):
    return argparse.ArgumentParser(description=description)


def main(measure, arguments):
    """Print the figures that measure(arguments) returns, or fail with one line and print none."""
    script = Path(sys.argv[0]).stem
    try:
        figures = measure(arguments)
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)

    if NODE_ERRORS:
        error, where = max(NODE_ERRORS.values())
        print(f"largest pseudo-resistor node error: {where}", file=sys.stderr)
        figures.setdefault("node_error_mv", 1e3 * error)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
