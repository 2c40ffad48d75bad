import numpy as np

from . import BAND_V, LSB_V, MeasureError

MIN_MOVE_LSB = 250
MAX_FINAL_ERROR_LSB = 8
FINAL_WINDOW_S = 20e-9


def settling_time(time, value, edge, hold, ideal, band=BAND_V, lsb=LSB_V):
    """Last time after edge at which |value - final| exceeds band, in seconds from edge.

    The final value is the mean of the last 20 ns of the hold. No figure is given unless the
    output moved by at least 250 LSB and the final value lies within 8 LSB of the ideal tap.
    """
    end = edge + hold
    if time[0] > edge or time[-1] < end:
        raise MeasureError(f"waveform covers {time[0]:.4g} s to {time[-1]:.4g} s, not the hold {edge:.4g} s to {end:.4g} s")

    window = (time >= end - FINAL_WINDOW_S) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two samples in the last 20 ns of the hold")
    final = float(np.mean(value[window]))
    start = float(np.interp(edge, time, value))

    move = abs(final - start) / lsb
    if move < MIN_MOVE_LSB:
        raise MeasureError(f"output moved {move:.1f} LSB, less than {MIN_MOVE_LSB} LSB")
    miss = abs(final - ideal) / lsb
    if miss > MAX_FINAL_ERROR_LSB:
        raise MeasureError(f"final value {final:.5f} V is {miss:.1f} LSB from the ideal tap {ideal:.5f} V")

    inside = (time > edge) & (time <= end)
    t = np.concatenate(([edge], time[inside]))
    v = np.concatenate(([start], value[inside]))
    outside = np.abs(v - final) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t) - 1:
        raise MeasureError("output is still outside the band at the end of the hold")

    # re-entry into the band, interpolated between the last sample outside and the next
    error_out = abs(v[last] - final) - band
    error_in = abs(v[last + 1] - final) - band
    fraction = error_out / (error_out - error_in)
    return float(t[last] + fraction * (t[last + 1] - t[last]) - edge)
