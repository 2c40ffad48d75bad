import argparse

import numpy as np

from . import LSB_V, MeasureError
from .cli import data_file, run, seconds
from .settle import settling_time
from .wave import read_wrdata, rising_crossings

EDGE_SEARCH_S = 5e-9


def code_edge(time, clock, nominal):
    crossings = rising_crossings(time, clock, 0.5 * float(np.max(clock)))
    near = crossings[np.abs(crossings - nominal) <= EDGE_SEARCH_S]
    if near.size != 1:
        raise MeasureError(f"found {near.size} rising clock edges within 5 ns of {nominal:.4g} s")
    return float(near[0])


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ovarsmeas.step")
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/step.dat)")
    parser.add_argument("--rise", type=seconds, required=True, help="nominal clock edge that takes code 255")
    parser.add_argument("--fall", type=seconds, required=True, help="nominal clock edge that takes code 0")
    parser.add_argument("--hold", type=seconds, required=True, help="time each code is held")
    parser.add_argument("--vrefn", type=float, default=0.3)
    parser.add_argument("--vrefp", type=float, default=1.3)
    args = parser.parse_args()

    table = read_wrdata(data_file(args.file, "step.dat"), ["time", "v(clk)", "v(out)"])
    time, clock, out = table["time"], table["v(clk)"], table["v(out)"]
    lsb = (args.vrefp - args.vrefn) * LSB_V

    rise = settling_time(time, out, code_edge(time, clock, args.rise), args.hold, args.vrefn + 255 * lsb, lsb=lsb)
    fall = settling_time(time, out, code_edge(time, clock, args.fall), args.hold, args.vrefn, lsb=lsb)
    print(f"settle_rise_ns = {rise * 1e9:.3f}")
    print(f"settle_fall_ns = {fall * 1e9:.3f}")


if __name__ == "__main__":
    run(main)
