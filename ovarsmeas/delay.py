import numpy as np

from . import MeasureError
from .wave import rising_crossings

EDGE_SEARCH_S = 5e-9
ENABLE_WINDOW_S = 10e-9
SETTLED_SHARE = 0.1


def clock_edge(time, clock, nominal, swing):
    """The rising clock crossing of half swing within 5 ns of nominal."""
    crossings = rising_crossings(time, clock, 0.5 * swing)
    near = crossings[np.abs(crossings - nominal) <= EDGE_SEARCH_S]
    if near.size != 1:
        raise MeasureError(f"found {near.size} rising clock edges within 5 ns of {nominal:.4g} s")
    return float(near[0])


def enable_delay(time, clock, enable, nominal, clock_swing, enable_swing):
    """Time from the rising clock edge near nominal to the rising enable's crossing of half swing.

    The enable must sit within 10 % of swing of vss at the clock edge and within 10 % of its
    swing of the top 10 ns later, so an enable that falls, stays or moves early gives no figure.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    enable = np.asarray(enable, dtype=float)
    edge = clock_edge(time, clock, nominal, clock_swing)
    end = edge + ENABLE_WINDOW_S
    if time[-1] < end:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s, before the enable window ends at {end:.4g} s")

    before = float(np.interp(edge, time, enable))
    after = float(np.interp(end, time, enable))
    if before > SETTLED_SHARE * enable_swing:
        raise MeasureError(f"the enable is at {before:.3f} V at the clock edge, not open")
    if after < (1 - SETTLED_SHARE) * enable_swing:
        raise MeasureError(f"the enable is at {after:.3f} V 10 ns after the clock edge, not closed")

    window = (time >= edge) & (time <= end)
    crossings = rising_crossings(time[window], enable[window], 0.5 * enable_swing)
    if crossings.size != 1:
        raise MeasureError(f"the enable crosses half swing upwards {crossings.size} times after the clock edge")
    return float(crossings[0] - edge)
