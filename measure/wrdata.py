import math
from pathlib import Path

import numpy as np

from measure import MeasureError

KINDS = ("real", "complex")


def expected_header(columns):
    header = []
    for name, kind in columns.items():
        if kind not in KINDS:
            raise ValueError(f"column {name}: kind must be real or complex, not {kind}")
        header += [name] * (2 if kind == "complex" else 1)
    return header


def read(path, columns, min_rows=2):
    """Read a wrdata file whose columns are exactly `columns` (name: "real" or "complex", in file order)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path.name}: file missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name}: cannot be read ({error})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path.name}: file is empty")

    header = lines[0].split()
    expected = expected_header(columns)
    if header != expected:
        raise MeasureError(f"{path.name}: columns are '{' '.join(header)}', expected '{' '.join(expected)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"{path.name}: line {number} has {len(fields)} fields, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} has a non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: line {number} has a NaN or infinite field")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows)
    data = {}
    index = 0
    for name, kind in columns.items():
        if kind == "complex":
            data[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            data[name] = table[:, index]
            index += 1
    return data


def write(path, data):
    """Write real or complex columns in the layout that ngspice's wrdata uses with wr_vecnames."""
    header = []
    columns = []
    for name, values in data.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values)
    lines = [" " + "".join(f"{name:<16s}" for name in header)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value:15.8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def check_scale(name, values, strict=False):
    steps = np.diff(values)
    if np.any(steps <= 0 if strict else steps < 0):
        raise MeasureError(f"{name} is not increasing")
    if values[-1] <= values[0]:
        raise MeasureError(f"{name} spans no interval")
