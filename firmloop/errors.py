class MeasurementError(ValueError):
    """A figure cannot be measured from the given data."""
