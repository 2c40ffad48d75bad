import numpy as np

from . import MeasureError


def endpoint_fit_error(codes, volts):
    """Error of each code from the line through the lowest and highest code, in LSB of that line."""
    codes = np.asarray(codes, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.size < 3:
        raise MeasureError("need at least three codes with one voltage each")
    if len(set(codes.tolist())) != codes.size:
        raise MeasureError("a code appears twice")
    low = int(np.argmin(codes))
    high = int(np.argmax(codes))
    lsb = (volts[high] - volts[low]) / (codes[high] - codes[low])
    if lsb <= 0:
        raise MeasureError(f"endpoint LSB is {lsb:.4g} V; the transfer does not rise")
    line = volts[low] + (codes - codes[low]) * lsb
    return (volts - line) / lsb


def dnl_inl(volts):
    """DNL and endpoint-fit INL in LSB of a full ramp, one voltage per code in order."""
    volts = np.asarray(volts, dtype=float)
    if volts.size < 3:
        raise MeasureError("need a ramp of at least three codes")
    codes = np.arange(volts.size)
    inl = endpoint_fit_error(codes, volts)
    lsb = (volts[-1] - volts[0]) / (volts.size - 1)
    dnl = np.diff(volts) / lsb - 1.0
    return dnl, inl


def peak(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[int(np.argmax(np.abs(values)))])
