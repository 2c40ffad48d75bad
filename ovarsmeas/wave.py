import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_wrdata(path, columns=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    try:
        float(names[0])
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    except ValueError:
        pass

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the time column does not increase")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}; it has {', '.join(names)}")
    return table


def rising_crossings(time, value, level):
    """Times at which value rises through level, linearly interpolated."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])
