import math


class MeasureError(Exception):
    """A figure that cannot be measured from the data at hand."""


def name_value(text, separator):
    """(name, value) of 'name SEPARATOR number', or None when the text is not of that form."""
    name, found, value = text.partition(separator)
    try:
        number = float(value)
    except ValueError:
        return None
    if not found or not math.isfinite(number):
        return None
    return name.strip(), number


def printed_pairs(path):
    """{name: [values]} of the 'name = value' lines that ngspice's print writes."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path.name}: file missing") from None
    vectors = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        pair = name_value(line, " = ")
        if pair is None:
            raise MeasureError(f"{path.name}: line {number} is not 'name = value'")
        vectors.setdefault(pair[0], []).append(pair[1])
    return vectors
