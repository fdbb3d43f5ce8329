class MeasureError(Exception):
    """A figure that cannot be measured from the data at hand."""
