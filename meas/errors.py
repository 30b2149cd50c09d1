class MeasurementError(ValueError):
    """A record or an argument that cannot give a trustworthy figure."""
