#!/usr/bin/env python3
"""Write the kit's resistor PCells that the Magic script places, laid along x with one contact just left of the origin."""
import os
import sys

import klayout.db as db

PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYTHON, os.path.join(PYTHON, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# Magic draws rhigh without its nSD and EXTBlock layers, so the kit's PCells are placed read-only
# RT is one rppd folded into eight legs, which extracts as one device of the schematic's length
RESISTORS = (("rhigh", 50, 0), ("rhigh", 25, 0), ("rppd", 56.47, 7))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    for kind, length, bends in RESISTORS:
        pcell = layout.create_cell(kind, "SG13_dev", {"w": "0.5u", "l": f"{length}u", "b": str(bends)})
        if pcell is None:
            sys.exit(f"the SG13_dev library has no {kind} PCell")
        cell = layout.create_cell(f"{kind}_{length:g}".replace(".", "p"))
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(0, 0.25))))
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
