import argparse

from .cli import data_file, run, seconds
from .linearity import dnl_inl, peak
from .walk import slot_values
from .wave import read_wrdata


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ovarsmeas.ramp")
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/ramp.dat)")
    parser.add_argument("--first-edge", type=seconds, required=True, help="clock edge that takes code 0")
    parser.add_argument("--period", type=seconds, required=True)
    parser.add_argument("--codes", type=int, default=256)
    args = parser.parse_args()

    table = read_wrdata(data_file(args.file, "ramp.dat"), ["time", "v(out)"])
    values = slot_values(table["time"], table["v(out)"], args.first_edge, args.period, args.codes)
    dnl, inl = dnl_inl(values)
    print(f"dnl_peak_lsb = {abs(peak(dnl)):.4f}")
    print(f"inl_peak_lsb = {abs(peak(inl)):.4f}")


if __name__ == "__main__":
    run(main)
