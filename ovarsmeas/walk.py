import argparse

import numpy as np

from . import MeasureError
from .cli import data_file, run, seconds
from .linearity import endpoint_fit_error
from .wave import read_wrdata

SAMPLE_WINDOW_S = 5e-9
EDGE_GUARD_S = 1e-9
ROUNDING_S = 1e-15  # summed edge times land a hair past a run that stops at the last slot's end


def code_list(text):
    try:
        return [int(code) for code in text.split(",")]
    except ValueError:
        raise MeasureError(f"codes must be integers separated by commas, not {text!r}") from None


def slot_values(time, out, first_edge, period, count):
    """Mean output over 5 ns ending 1 ns before the next code edge."""
    values = []
    for slot in range(count):
        end = first_edge + (slot + 1) * period
        if end > time[-1] + ROUNDING_S:
            raise MeasureError(f"waveform ends at {time[-1]:.4g} s, before slot {slot} ends at {end:.4g} s")
        window = (time >= end - EDGE_GUARD_S - SAMPLE_WINDOW_S) & (time < end - EDGE_GUARD_S)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"fewer than two samples at the end of slot {slot}")
        values.append(float(np.mean(out[window])))
    return np.array(values)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ovarsmeas.walk")
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/walk.dat)")
    parser.add_argument("--first-edge", type=seconds, required=True, help="clock edge that takes the first code")
    parser.add_argument("--period", type=seconds, required=True)
    parser.add_argument("--codes", type=code_list, required=True, help="codes in the order applied")
    args = parser.parse_args()

    table = read_wrdata(data_file(args.file, "walk.dat"), ["time", "v(out)"])
    values = slot_values(table["time"], table["v(out)"], args.first_edge, args.period, len(args.codes))
    errors = endpoint_fit_error(args.codes, values)
    for code, value, error in zip(args.codes, values, errors):
        print(f"code {code:3d}: {value:.6f} V, {error:+.3f} LSB")
    print(f"error_max_lsb = {float(np.max(np.abs(errors))):.4f}")


if __name__ == "__main__":
    run(main)
