#!/usr/bin/env python3
"""Coupling into the summing node of an extracted fbarray, from its flat Magic netlist."""
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

BITS = 4
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(path):
    """Wiring capacitance between net pairs, and the MIM units counted by their two plates."""
    wiring = defaultdict(float)
    units = defaultdict(int)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"unreadable capacitor line: {line}")
            wiring[frozenset(fields[1:3])] += value(fields[3])
        elif fields[0][0] in "Xx" and len(fields) > 3 and fields[3] == "cap_cmim":
            units[(fields[1], fields[2])] += 1
    if not units:
        raise ValueError(f"{path}: no cap_cmim units")
    if units[("sum", "in")] == 0:
        raise ValueError(f"{path}: no input units between sum and in")
    return wiring, units


def coupling(wiring, units, code):
    """Wiring capacitance between the summing side and the parked side plus the output at one code.

    A bit is selected when its gain pin is low, and its switch node then belongs to the summing
    side. Every unit has fringe from its top plate onto its own bottom plate, and only a difference
    from the input units' share moves the capacitor ratio, so each feedback unit's share of the
    coupling to out is taken off at the input units' figure. The result can be negative.
    """
    summing = {"sum"} | {f"top{bit}" for bit in range(BITS) if not code >> bit & 1}
    parked = {"park"} | {f"top{bit}" for bit in range(BITS) if code >> bit & 1}
    total = sum(wiring[frozenset((a, b))] for a in summing for b in parked)
    fringe = wiring[frozenset(("sum", "in"))] / units[("sum", "in")]
    to_out = sum(wiring[frozenset((net, "out"))] for net in summing)
    own = sum(units[(net, "out")] for net in summing)
    return total + to_out - own * fringe


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_NETLIST"]
    wiring, units = read(path)
    values = [coupling(wiring, units, code) for code in range(1 << BITS)]
    for code, couple in enumerate(values):
        print(f"code {code:2d}: {couple * 1e15:.3f} fF")
    print(f"coupling_ff = {max(abs(couple) for couple in values) * 1e15:.4f}")


if __name__ == "__main__":
    main()
