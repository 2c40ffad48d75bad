"""Measurements of Ovars waveforms written by ngspice."""

LSB_V = 1.0 / 256
BAND_V = 1.95e-3


class MeasureError(Exception):
    """Raised when a waveform or table cannot give a trustworthy figure."""
