import argparse

import numpy as np

from . import MeasureError
from .cli import data_file, run
from .devices import check_fine_steps, check_step, read_listing, report, window, worst_voltages
from .wave import read_wrdata

ROWS = 16
COLUMNS = 16
CORE = "xdut.xcore."
FINE_WINDOWS = [(49.5e-9, 55.5e-9), (149.5e-9, 155.5e-9)]
RAIL = f"{CORE}vcore"


def tap(table, code):
    name = "vrefn" if code == 0 else f"{CORE}t{code}"
    return table[name]


def switches(table):
    """Each switch as (name, terminal a, terminal b, NMOS gate, PMOS gate)."""
    for row in range(ROWS):
        for column in range(COLUMNS):
            yield (f"row {row} column {column}", tap(table, COLUMNS * row + column), table[f"{CORE}bus{column}"],
                   table[f"{CORE}rsel{row}"], table[f"{CORE}rsel_b{row}"])
    for column in range(COLUMNS):
        yield (f"column {column}", table[f"{CORE}bus{column}"], table[f"{CORE}vtap"],
               table[f"{CORE}csel{column}"], table[f"{CORE}csel_b{column}"])


def worst_gate_voltage(table):
    """Largest |gate - terminal| of either device of any switch, with the switch and time."""
    worst = (-1.0, "", 0.0)
    for name, a, b, gate_n, gate_p in switches(table):
        for gate in (gate_n, gate_p):
            stress = np.maximum(np.abs(gate - a), np.abs(gate - b))
            index = int(np.argmax(stress))
            if stress[index] > worst[0]:
                worst = (float(stress[index]), name, float(table["time"][index]))
    return worst


def enable_overshoot(table):
    """Largest rise of any enable line above vcore, the rail of the level shifters, in volts."""
    rail = table[RAIL]
    lines = [f"{CORE}{kind}{index}" for kind in ("rsel", "rsel_b", "csel", "csel_b") for index in range(ROWS)]
    return max(float(np.max(table[line] - rail)) for line in lines)


def check_steps(table):
    """The step must have run: vtap crosses most of the range, and rows 0 and 15 both close."""
    vtap = table[f"{CORE}vtap"]
    swing = float(np.max(vtap) - np.min(vtap))
    if swing < 0.9:
        raise MeasureError(f"vtap moved only {swing:.3f} V, so the full-scale steps did not happen")
    high = 0.9 * float(np.max(table[RAIL]))
    for row in (0, 15):
        if float(np.max(table[f"{CORE}rsel{row}"])) < high:
            raise MeasureError(f"row {row} never closed, so the full-scale steps did not happen")


def needed_columns():
    names = ["time", "out", "vdda", RAIL, "vrefn", f"{CORE}vtap"] + [f"{CORE}t{code}" for code in range(1, ROWS * COLUMNS)]
    for index in range(COLUMNS):
        names += [f"{CORE}{kind}{index}" for kind in ("bus", "rsel", "rsel_b", "csel", "csel_b")]
    return names


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ovarsmeas.switches")
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/switches.dat)")
    parser.add_argument("--listing", help="output of `listing e` (default: switches.lis beside the wrdata file)")
    parser.add_argument("--fine", type=window, action="append",
                        help="window that must have run at a 10 ps largest step (default: the bench's two)")
    args = parser.parse_args()

    path = data_file(args.file, "switches.dat")
    devices = read_listing(args.listing or path.with_name("switches.lis"))
    table = read_wrdata(path, needed_columns())
    if float(np.max(table[RAIL])) < 2.5:
        raise MeasureError("vcore never reaches 2.5 V; the bench did not power the switches")
    check_steps(table)
    check_step(table["out"])
    check_fine_steps(table["time"], args.fine or FINE_WINDOWS)

    # all figures are worked out before the first is printed
    stress, name, when = worst_gate_voltage(table)
    overshoot = enable_overshoot(table)
    worst = worst_voltages(table, devices)
    print(f"# worst switch: {name} at {when * 1e9:.2f} ns")
    print(f"switch_vgs_max_v = {stress:.4f}")
    print(f"enable_above_vdda_mv = {overshoot * 1e3:.2f}")
    report(worst, devices)


if __name__ == "__main__":
    run(main)
