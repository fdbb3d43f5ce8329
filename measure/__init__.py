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
