"""Measurements on ngspice output for the Blenaro benches."""


class MeasurementError(ValueError):
    """A record that cannot give the figure asked of it."""


class NotSettledError(MeasurementError):
    """A record that ends before the output settles."""
