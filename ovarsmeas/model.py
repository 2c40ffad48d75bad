import math
from pathlib import Path

import numpy as np

from . import LSB_V, MeasureError
from .wave import read_wrdata

TAPS = 256
SCALARS = ("v_os", "e_gain", "t_d", "sr_up", "sr_down", "v_lin", "tau")
POSITIVE = ("sr_up", "sr_down", "v_lin", "tau")

# A code is taken as settled when the model is this close to its target at the end of the code.
SETTLED_V = 1e-3 * LSB_V


def check_parameters(taps, scalars):
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,):
        raise MeasureError(f"{taps.size} taps, where {TAPS} are needed")
    if not np.all(np.isfinite(taps)):
        raise MeasureError("a tap voltage is not finite")
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasureError(f"no {', '.join(missing)}")
    extra = [name for name in scalars if name not in SCALARS]
    if extra:
        raise MeasureError(f"unknown parameter {', '.join(extra)}")
    for name in SCALARS:
        if not math.isfinite(scalars[name]):
            raise MeasureError(f"{name} is not finite")
    for name in POSITIVE:
        if scalars[name] <= 0:
            raise MeasureError(f"{name} = {scalars[name]:.4g} is not positive")
    if scalars["t_d"] < 0:
        raise MeasureError(f"t_d = {scalars['t_d']:.4g} s is negative")


def write_parameters(path, taps, scalars):
    """Write the model's parameter file: tap_0 .. tap_255, then the buffer figures, in SI units."""
    check_parameters(taps, scalars)
    lines = [f"tap_{code} {volts:.9e}" for code, volts in enumerate(taps)]
    lines += [f"{name} {scalars[name]:.9e}" for name in SCALARS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file back as (taps, scalars), refusing any line that is not a name and a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    taps = {}
    scalars = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: not a name and a value")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if name.startswith("tap_"):
            code = name[4:]
            if not code.isdigit() or str(int(code)) != code or int(code) >= TAPS:
                raise MeasureError(f"{path}:{number}: no tap {name}")
            target = taps
            key = int(code)
        else:
            target = scalars
            key = name
        if key in target:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        target[key] = value
    if sorted(taps) != list(range(TAPS)):
        raise MeasureError(f"{path}: {len(taps)} taps, where {TAPS} are needed")
    tap_values = np.array([taps[code] for code in range(TAPS)])
    check_parameters(tap_values, scalars)
    return tap_values, scalars


def ramp_values(path):
    """Output of each code of a model ramp, codes 0 to 255 in order, each settled at the end of its code."""
    table = read_wrdata(path, ["code", "v(out)", "error"])
    codes = table["code"]
    if codes.size != TAPS or not np.array_equal(codes, np.arange(TAPS)):
        raise MeasureError(f"{path}: {codes.size} codes, where codes 0 to {TAPS - 1} are expected")
    late = np.nonzero(np.abs(table["error"]) > SETTLED_V)[0]
    if late.size:
        code = int(late[0])
        raise MeasureError(f"{path}: code {code} is {table['error'][code]:.3g} V from its target at the end of its code")
    return table["v(out)"]


def settle_error_pct(model, transistor):
    """The larger of the rise and fall errors of the model, each in % of the transistor figure.

    model and transistor are (rise, fall) settling times.
    """
    errors = []
    for name, ours, theirs in zip(("rise", "fall"), model, transistor):
        if not theirs > 0 or not ours > 0:
            raise MeasureError(f"{name} settling times {ours:.4g} s and {theirs:.4g} s cannot be compared")
        errors.append(abs(ours - theirs) / theirs * 100.0)
    return max(errors)
