#!/usr/bin/env python3
"""Write the kit's rhigh PCells that the Magic script places, laid along x with the body centred on y = 0."""
import os
import sys

import klayout.db as db

PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYTHON, os.path.join(PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# Magic draws rhigh without its nSD and EXTBlock layers, so the kit's PCell is placed read-only
LENGTHS = (50, 62)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    for length in LENGTHS:
        pcell = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": f"{length}u", "b": "0"})
        if pcell is None:
            sys.exit("the SG13_dev library has no rhigh PCell")
        cell = layout.create_cell(f"rhigh_{length}")
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(0, 0.25))))
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
