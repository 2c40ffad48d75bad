import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError
from .cli import run

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = {"mos": 4, "cap_cmim": 2, "rppd": 3}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[fpnumkg])[a-z]*)?$")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # mos, mos_cap, cap_cmim or rppd
    area_um2: float


def value(text, where):
    """A SPICE number such as 1320u, 0.5u or 2e-6, in SI units."""
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def strip_comment(line):
    for mark in (" $", "\t$", ";"):
        if mark in line:
            line = line[:line.index(mark)]
    return line.strip()


def subcircuit_cards(path, name):
    """The cards of subcircuit name, continuation lines joined, as (line number, text)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    cards = []
    inside = False
    found = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = strip_comment(raw)
        if not line or line.startswith("*"):
            continue
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if inside:
                raise MeasureError(f"{path}:{number}: subcircuit inside {name}")
            inside = len(fields) > 1 and fields[1] == name.lower()
            found = found or inside
            continue
        if not inside:
            continue
        if fields[0] == ".ends":
            return cards
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {line[1:].strip()}")
        else:
            cards.append((number, line))
    if found:
        raise MeasureError(f"{path}: subcircuit {name} has no .ends, so it is cut short")
    raise MeasureError(f"{path}: no subcircuit {name}")


def read_device(card, where):
    """One device card as a Device, or a MeasureError for anything not understood."""
    fields = card.lower().split()
    positional = [field for field in fields if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields if "=" in field)
    if fields[0][0] != "x" or fields[:len(positional)] != positional:
        raise MeasureError(f"{where}: not a device card of the kit: {card[:80]!r}")
    model = positional[-1]
    kind = "mos" if model in MOS_MODELS else model
    if kind not in TERMINALS:
        raise MeasureError(f"{where}: unknown device {model}")
    if len(positional) != TERMINALS[kind] + 2:
        raise MeasureError(f"{where}: {model} with {len(positional) - 2} terminals, not {TERMINALS[kind]}")
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasureError(f"{where}: {model} without {key}")

    # w of a kit MOS is the total width over all ng fingers, so ng does not enter the area.
    area = value(parameters["w"], where) * value(parameters["l"], where) * 1e12
    area *= value(parameters.get("m", "1"), where)

    # A MOS with drain and source on one node is a capacitor.
    if kind == "mos" and positional[1] == positional[3]:
        kind = "mos_cap"
    return Device(positional[0], kind, area)


def read_subcircuit(path, name):
    devices = [read_device(card, f"{path}:{number}") for number, card in subcircuit_cards(path, name)]
    if not devices:
        raise MeasureError(f"{path}: subcircuit {name} holds no device")
    return devices


def areas(devices):
    total = {kind: sum(device.area_um2 for device in devices if device.kind == kind)
             for kind in ("mos", "mos_cap", "cap_cmim", "rppd")}
    return {
        "mos_area_um2": total["mos"],
        "cap_area_um2": total["mos_cap"] + total["cap_cmim"],
        "rppd_area_um2": total["rppd"],
        "total_area_um2": sum(total.values()),
    }


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ovarsmeas.area")
    parser.add_argument("netlist")
    parser.add_argument("subcircuit")
    parser.add_argument("--prefix", required=True, help="start of each figure name, such as regulator")
    args = parser.parse_args()

    devices = read_subcircuit(args.netlist, args.subcircuit)
    for device in devices:
        if device.kind in ("mos_cap", "cap_cmim"):
            print(f"# {device.name}: {device.kind}, {device.area_um2:.1f} um2")
    for name, figure in areas(devices).items():
        print(f"{args.prefix}_{name} = {figure:.1f}")


if __name__ == "__main__":
    run(main)
