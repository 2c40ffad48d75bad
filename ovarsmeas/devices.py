import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LSB_V, MeasureError
from .cli import data_file, run, seconds
from .wave import read_wrdata

HV_MODEL = re.compile(r"(^|:)sg13g2_hv_[np]mos")
CARD = re.compile(r"^\s*\d+ : (.*)$")
GROUND = ("0", "gnd")
STEP_LSB = 250
FINE_STEP_S = 10e-12
STEP_TOLERANCE = 1e-6
NODE_LINE_LENGTH = 8  # nodes per line of the ngspice script


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str


def read_listing(path):
    """Every hv device of an ngspice `listing e`, in the order listed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]

    # The first line is the title, and every other line is a numbered card.
    cards = []
    for number, line in lines[1:]:
        match = CARD.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a numbered card of an expanded listing: {line.strip()[:80]!r}")
        cards.append((number, match.group(1).strip()))
    if not cards or cards[-1][1].lower() != ".end":
        raise MeasureError(f"{path}: the listing does not end with .end, so it is cut short")

    devices = []
    names = set()
    for number, card in cards:
        fields = card.lower().split()
        if not fields[0].startswith("n"):
            continue
        positional = []
        for field in fields:
            if "=" in field:
                break
            positional.append(field)
        if not HV_MODEL.search(positional[-1]):
            continue
        if len(positional) != 6:
            raise MeasureError(f"{path}:{number}: hv device with {len(positional) - 2} terminals, not d g s b")
        name, drain, gate, source = positional[:4]
        if name in names:
            raise MeasureError(f"{path}:{number}: device {name} listed twice")
        names.add(name)
        devices.append(Device(name, drain, gate, source))
    if not devices:
        raise MeasureError(f"{path}: no sg13_hv_nmos or sg13_hv_pmos in the netlist")
    return devices


def device_nodes(devices):
    """Drain, gate and source nodes that need a waveform, ground left out."""
    nodes = []
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            if node not in GROUND and node not in nodes:
                nodes.append(node)
    return nodes


def write_node_script(devices, path):
    """An ngspice script that sets the list variable hv_nodes, for `save $hv_nodes`."""
    nodes = device_nodes(devices)
    lines = ["*ng_script", ".control", "set hv_nodes = ( )"]
    for start in range(0, len(nodes), NODE_LINE_LENGTH):
        chunk = " ".join(nodes[start:start + NODE_LINE_LENGTH])
        lines.append(f"set hv_nodes = ( $hv_nodes {chunk} )")
    lines.append(".endc")
    Path(path).write_text("\n".join(lines) + "\n")
    return len(nodes)


def waveform(table, node, role, device):
    if node in GROUND:
        return np.zeros_like(table["time"])
    if node not in table:
        raise MeasureError(f"no waveform of node {node}, the {role} of {device.name}")
    return table[node]


def worst_voltages(table, devices):
    """Worst |VGS|, |VGD| and |VDS| over all devices, each as (volts, device, time)."""
    time = table["time"]
    worst = {kind: (-1.0, "", 0.0) for kind in ("vgs", "vgd", "vds")}
    for device in devices:
        drain = waveform(table, device.drain, "drain", device)
        gate = waveform(table, device.gate, "gate", device)
        source = waveform(table, device.source, "source", device)
        for kind, stress in (("vgs", np.abs(gate - source)), ("vgd", np.abs(gate - drain)),
                             ("vds", np.abs(drain - source))):
            index = int(np.argmax(stress))
            if stress[index] > worst[kind][0]:
                worst[kind] = (float(stress[index]), device.name, float(time[index]))
    return worst


def check_step(out):
    """out must rise by 250 LSB and then fall by 250 LSB."""
    threshold = STEP_LSB * LSB_V
    rise = out - np.minimum.accumulate(out)
    up = np.nonzero(rise >= threshold)[0]
    if up.size == 0:
        raise MeasureError(f"out rose by only {float(np.max(rise)) / LSB_V:.1f} LSB, so the step up did not happen")
    after = out[up[0]:]
    fall = np.maximum.accumulate(after) - after
    if float(np.max(fall)) < threshold:
        raise MeasureError(f"out fell by only {float(np.max(fall)) / LSB_V:.1f} LSB after its rise, "
                           "so the step down did not happen")


def step_sizes(time, start, stop):
    """Smallest and largest time step between samples within start to stop."""
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    steps = np.diff(inside)
    return float(np.min(steps)), float(np.max(steps)), steps.size


def check_fine_steps(time, windows):
    """Print the steps taken in each window and refuse one above 10 ps."""
    for start, stop in windows:
        smallest, largest, count = step_sizes(time, start, stop)
        print(f"# steps from {start * 1e9:.2f} to {stop * 1e9:.2f} ns: {count}, "
              f"{smallest * 1e12:.3f} to {largest * 1e12:.3f} ps")
        if largest > FINE_STEP_S * (1 + STEP_TOLERANCE):
            raise MeasureError(f"a step of {largest * 1e12:.3f} ps from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                               "above the 10 ps largest step")


def check_largest_step(time, start, stop, largest_allowed):
    """Print the steps written from start to stop and refuse one above largest_allowed."""
    smallest, largest, count = step_sizes(time, start, stop)
    print(f"# steps from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: {count}, "
          f"{smallest * 1e12:.3f} to {largest * 1e12:.3f} ps")
    if largest > largest_allowed * (1 + STEP_TOLERANCE):
        raise MeasureError(f"a step of {largest * 1e12:.3f} ps from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                           f"above the {largest_allowed * 1e12:.3f} ps largest step")


def held_worst(table, devices, start, stop):
    """Worst |VGS|, |VGD| or |VDS| over the devices from start to stop, as (volts, device, kind, time)."""
    time = table["time"]
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                           f"not the whole hold from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    part = {name: values[inside] for name, values in table.items()}
    worst = worst_voltages(part, devices)
    kind = max(worst, key=lambda key: worst[key][0])
    volts, name, when = worst[kind]
    return volts, name, kind, when


def report(worst, devices):
    print(f"device_count = {len(devices)}")
    for kind in ("vgs", "vgd", "vds"):
        volts, name, when = worst[kind]
        print(f"# worst |{kind.upper()}|: {name} at {when * 1e9:.3f} ns")
        print(f"device_{kind}_max_v = {volts:.4f}")


def window(text):
    try:
        start, stop = (seconds(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"a window is START:STOP, such as 149.5n:155.5n, not {text!r}") from None
    return start, stop


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ovarsmeas.devices")
    commands = parser.add_subparsers(dest="command", required=True)
    nodes = commands.add_parser("nodes", help="write the ngspice script that lists the hv device nodes")
    nodes.add_argument("listing", help="output of `listing e`")
    nodes.add_argument("script")
    measure = commands.add_parser("measure", help="print the worst device voltages of a run")
    measure.add_argument("listing", help="output of `listing e`")
    measure.add_argument("data", help="wrdata file with time, out and every hv device node")
    measure.add_argument("--fine", type=window, action="append", default=[],
                         help="window that must have run at a 10 ps largest step (repeatable)")
    hold = commands.add_parser("hold", help="print the worst device voltage of some devices over a steady state")
    hold.add_argument("name", help="stem of the bench's files: NAME.lis from `listing e` and NAME.dat from wrdata")
    hold.add_argument("--folder", help="where the files are (default: $SIGNOFF_DIR)")
    hold.add_argument("--only", required=True, help="start of the names of the devices to judge, such as xdut.xcore.xreg.")
    hold.add_argument("--during", type=window, required=True, help="the state, as START:STOP")
    hold.add_argument("--figure", required=True, help="name of the printed figure")
    hold.add_argument("--largest-step", type=seconds,
                      help="refuse a run that wrote a step above this anywhere in the state, such as 1n")
    args = parser.parse_args()

    if args.command == "hold":
        folder = Path(args.folder) if args.folder else data_file(None, f"{args.name}.lis").parent
        args.listing = folder / f"{args.name}.lis"
        args.data = folder / f"{args.name}.dat"
    devices = read_listing(args.listing)
    if args.command == "nodes":
        count = write_node_script(devices, args.script)
        print(f"# {len(devices)} hv devices on {count} nodes")
        return
    if args.command == "hold":
        chosen = [device for device in devices if device.name.split(".", 1)[-1].startswith(args.only.lower())]
        if not chosen:
            raise MeasureError(f"no hv device under {args.only} in {args.listing}")
        table = read_wrdata(args.data)
        volts, name, kind, when = held_worst(table, chosen, *args.during)
        if args.largest_step is not None:
            check_largest_step(table["time"], *args.during, args.largest_step)
        print(f"# {len(chosen)} hv devices under {args.only}, worst |{kind.upper()}|: {name} at {when * 1e9:.1f} ns")
        print(f"{args.figure} = {volts:.4f}")
        return

    table = read_wrdata(args.data, ["time", "out"])
    check_step(table["out"])
    check_fine_steps(table["time"], args.fine)
    report(worst_voltages(table, devices), devices)


if __name__ == "__main__":
    run(main)
