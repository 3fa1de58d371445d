"""Measurement errors."""


class MeasurementError(Exception):
    """A record cannot give the figure that was asked of it."""
