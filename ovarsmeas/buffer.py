from dataclasses import dataclass

import numpy as np

from . import BAND_V, LSB_V, MeasureError
from .settle import FINAL_WINDOW_S, MIN_MOVE_LSB

MID_V = 0.8
DC_LOW_V = 0.3
DC_HIGH_V = 1.3
LARGEST_OFFSET_V = 0.05
LARGEST_GAIN_ERROR = 0.05

# Share of the swing over which the slew line is fitted. The falling output drops fastest just
# after the step, so the line is taken over the first half of either swing.
SLEW_FROM = 0.1
SLEW_TO = 0.5

# Error levels from 10 times the settling band down to half of it. The buffer's tail rings, so
# the tail is fitted to the times at which the error last leaves each level, which follow its
# envelope.
TAIL_TOP_V = 20e-3
TAIL_BOTTOM_V = 1e-3
TAIL_LEVELS = 13
TAIL_LEVEL_V = np.geomspace(TAIL_TOP_V, TAIL_BOTTOM_V, TAIL_LEVELS)


def dc_offset_gain(vin, vout):
    """Offset at 0.8 V and gain error of a unity-gain DC sweep from 0.3 to 1.3 V."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.size < 3:
        raise MeasureError("need at least three input levels with one output each")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the input sweep does not rise")
    if vin[0] > DC_LOW_V + 1e-9 or vin[-1] < DC_HIGH_V - 1e-9:
        raise MeasureError(f"the sweep covers {vin[0]:.4g} V to {vin[-1]:.4g} V, not {DC_LOW_V} V to {DC_HIGH_V} V")

    inside = (vin >= DC_LOW_V - 1e-9) & (vin <= DC_HIGH_V + 1e-9)
    slope = float(np.polyfit(vin[inside], vout[inside], 1)[0])
    offset = float(np.interp(MID_V, vin, vout)) - MID_V
    gain_error = slope - 1.0
    if abs(gain_error) > LARGEST_GAIN_ERROR:
        raise MeasureError(f"slope {slope:.4f}: the buffer does not follow its input")
    if abs(offset) > LARGEST_OFFSET_V:
        raise MeasureError(f"offset {offset * 1e3:.1f} mV at {MID_V} V: the buffer does not follow its input")
    return offset, gain_error


@dataclass
class StepShape:
    rising: bool
    size: float        # V, magnitude of the swing
    slew_rate: float   # V/s, magnitude
    lag: float         # s from the input step to the start of the slew line
    exits: np.ndarray  # s from the input step at which the error last leaves each TAIL_LEVEL_V
    settling: float    # s from the input step to the settling band


@dataclass
class Dynamics:
    sr_up: float
    sr_down: float
    tau: float
    v_lin: float
    lag: float
    v_lin_rise: float
    v_lin_fall: float


def last_exit(t, error, level):
    """Last time at which |error| is above level, interpolated, or the first time if never."""
    outside = np.abs(error) > level
    if not outside.any():
        return float(t[0])
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t) - 1:
        raise MeasureError(f"the error is still above {level * 1e3:.3g} mV at the end of the hold")
    above = abs(error[last]) - level
    below = abs(error[last + 1]) - level
    return float(t[last] + above / (above - below) * (t[last + 1] - t[last]))


def slew_line(t, value, start, swing):
    """Slope and start time of a line fitted between SLEW_FROM and SLEW_TO of the swing."""
    progress = (value - start) / swing
    first_past = np.nonzero(progress >= SLEW_TO)[0]
    if first_past.size == 0:
        raise MeasureError(f"the output never reaches {SLEW_TO:.0%} of its swing")
    end = int(first_past[0])
    inside = np.nonzero(progress[:end + 1] >= SLEW_FROM)[0]
    if inside.size < 3:
        raise MeasureError("fewer than three samples on the slew line")
    chosen = slice(int(inside[0]), end + 1)
    slope, intercept = np.polyfit(t[chosen], value[chosen], 1)
    if slope * swing <= 0:
        raise MeasureError("the slew line runs against the step")
    return float(slope), float((start - intercept) / slope)


def step_shape(time, value, edge, hold, rising, band=BAND_V, lsb=LSB_V):
    """Slew line, tail crossings and settling time of one full-scale step of the buffer.

    Times are taken from the input step at edge. The final value is the mean of the last 20 ns
    of the hold, and the step must move by at least 250 LSB in the stated direction.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    end = edge + hold
    if time[0] > edge or time[-1] < end:
        raise MeasureError(f"waveform covers {time[0]:.4g} s to {time[-1]:.4g} s, not the hold {edge:.4g} s to {end:.4g} s")

    window = (time >= end - FINAL_WINDOW_S) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two samples in the last 20 ns of the hold")
    final = float(np.mean(value[window]))
    start = float(np.interp(edge, time, value))
    swing = final - start
    if (swing > 0) != rising:
        expected = "rise" if rising else "fall"
        raise MeasureError(f"the output {'falls' if swing < 0 else 'rises'} where a {expected} is expected")
    if abs(swing) / lsb < MIN_MOVE_LSB:
        raise MeasureError(f"output moved {abs(swing) / lsb:.1f} LSB, less than {MIN_MOVE_LSB} LSB")

    inside = (time > edge) & (time <= end)
    t = np.concatenate(([0.0], time[inside] - edge))
    v = np.concatenate(([start], value[inside]))
    slope, lag = slew_line(t, v, start, swing)
    exits = np.array([last_exit(t, v - final, level) for level in TAIL_LEVEL_V])
    if np.any(np.diff(exits) <= 0):
        raise MeasureError("the tail does not pass the error levels one after another")
    settling = last_exit(t, v - final, band)
    return StepShape(rising, abs(swing), abs(slope), lag, exits, settling)


def handover(lag, slew_rate, size, tau, amplitude):
    """Error at which the slew line, falling from size at lag, passes below the tail amplitude exp(-t / tau).

    Where the line stays below the tail, the error at which the two have the same slope is taken.
    """
    t = np.linspace(lag, lag + size / slew_rate, 4001)
    gap = (size - slew_rate * (t - lag)) - amplitude * np.exp(-t / tau)
    above = np.nonzero(gap > 0)[0]
    if above.size == 0:
        return min(slew_rate * tau, size)
    last = int(above[-1])
    if last == len(t) - 1:
        raise MeasureError("the slew line never meets the tail")
    low, high = t[last], t[last + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (size - slew_rate * (middle - lag)) - amplitude * np.exp(-middle / tau) > 0:
            low = middle
        else:
            high = middle
    return float(amplitude * np.exp(-high / tau))


def fit_dynamics(rise, fall):
    """Model dynamics from a rising and a falling step of the buffer.

    tau is one time constant fitted to both tails (the last crossings of the error levels against
    the log of the level, with a slope in common). The slewing of each step ends where its slew
    line meets its tail, and v_lin is the mean of the two errors there. The lag is the mean
    start of the two slew lines.
    """
    if not rise.rising or fall.rising:
        raise MeasureError("need a rising step and a falling step, in that order")
    logs = np.log(TAIL_LEVEL_V)
    count = logs.size
    design = np.column_stack([
        np.concatenate([logs, logs]),
        np.concatenate([np.ones(count), np.zeros(count)]),
        np.concatenate([np.zeros(count), np.ones(count)]),
    ])
    solution = np.linalg.lstsq(design, np.concatenate([rise.exits, fall.exits]), rcond=None)[0]
    tau = -float(solution[0])
    if tau <= 0:
        raise MeasureError("the tails do not decay")

    v_lin_rise = handover(rise.lag, rise.slew_rate, rise.size, tau, np.exp(solution[1] / tau))
    v_lin_fall = handover(fall.lag, fall.slew_rate, fall.size, tau, np.exp(solution[2] / tau))
    return Dynamics(
        sr_up=rise.slew_rate,
        sr_down=fall.slew_rate,
        tau=tau,
        v_lin=0.5 * (v_lin_rise + v_lin_fall),
        lag=0.5 * (rise.lag + fall.lag),
        v_lin_rise=v_lin_rise,
        v_lin_fall=v_lin_fall,
    )


def model_settling(delay, slew_rate, v_lin, tau, size, band=BAND_V):
    """Settling time of the model's step of the given size: delay, slewing to v_lin, then the tail."""
    if size <= v_lin:
        return delay + tau * np.log(size / band)
    return delay + (size - v_lin) / slew_rate + tau * np.log(v_lin / band)
