import argparse

import numpy as np

from . import MeasureError
from .cli import data_file, run
from .linearity import dnl_inl, peak
from .wave import read_wrdata

TAPS = 256


def tap_voltages(path):
    """The 256 tap voltages of a matrix bench, in code order."""
    table = read_wrdata(path, ["code", "tap_v"])
    codes = table["code"]
    if codes.size != TAPS or not np.array_equal(codes, np.arange(TAPS)):
        raise MeasureError(f"{path}: {codes.size} taps, where codes 0 to {TAPS - 1} are expected")
    return table["tap_v"]


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ovarsmeas.matrix")
    parser.add_argument("file", nargs="?", help="wrdata file of code and tap_v (default: $SIGNOFF_DIR/matrix.dat)")
    args = parser.parse_args()

    volts = tap_voltages(data_file(args.file, "matrix.dat"))
    dnl, inl = dnl_inl(volts)
    print(f"dnl_peak_lsb = {abs(peak(dnl)):.4f}")
    print(f"inl_peak_lsb = {abs(peak(inl)):.4f}")


if __name__ == "__main__":
    run(main)
