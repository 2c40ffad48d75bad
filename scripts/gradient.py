#!/usr/bin/env python3
# Prints the peak INL of the drawn matrix under a linear sheet-resistance gradient, from its GDS.
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# one BLAS thread: the solve is tiny and the cores are shared with the benches
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ovarsmeas.linearity import dnl_inl, peak  # noqa: E402

TOP = "ovars_matrix"
ROWS = 16
COLUMNS = 16
TOP_NODE = ROWS * COLUMNS  # vrefp; tap codes 0 to 255 are the others
GRADIENT_PER_UM = 1e-4  # 1 % per 100 um
VREFN = 0.3
VREFP = 1.3

# rppd body at 260 ohm/sq and 35 ohm um at each head (the PCell's Rspec and Rzspec)
SHEET_OHM = 260.0
HEAD_OHM_UM = 35.0

CONDUCTORS = [
    ("heads", None),
    ("Cont", (6, 0)),
    ("Metal1", (8, 0)),
    ("Via1", (19, 0)),
    ("Metal2", (10, 0)),
    ("Via2", (29, 0)),
    ("Metal3", (30, 0)),
    ("Via3", (49, 0)),
    ("Metal4", (50, 0)),
    ("Via4", (66, 0)),
    ("Metal5", (67, 0)),
]
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


class MappingError(Exception):
    pass


def node_of(name):
    if name == "vrefn":
        return 0
    if name == "vrefp":
        return TOP_NODE
    match = re.fullmatch(r"t(\d+)", name or "")
    if not match or not 1 <= int(match.group(1)) < TOP_NODE:
        raise MappingError(f"net {name or '(unlabelled)'} is no port of the matrix")
    return int(match.group(1))


def extract(gds):
    """Every rppd of the layout with its two net names, body size and centre."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    if top is None:
        raise MappingError(f"{gds} has no cell {TOP}")
    top.flatten(-1, True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    polyres = l2n.make_polygon_layer(layout.layer(128, 0), "PolyRes")
    gatpoly = l2n.make_polygon_layer(layout.layer(5, 0), "GatPoly")
    heads = gatpoly - polyres
    l2n.register(heads, "heads")
    l2n.extract_devices(db.DeviceExtractorResistor("rppd", SHEET_OHM), {"R": polyres, "C": heads})

    regions = {"heads": heads}
    for name, number in CONDUCTORS[1:]:
        regions[name] = l2n.make_polygon_layer(layout.layer(*number), name)
    names = [name for name, _ in CONDUCTORS]
    for lower, upper in zip(names, names[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions[names[-1]])
    for metal, number in LABELS.items():
        l2n.connect(regions[metal], l2n.make_text_layer(layout.layer(*number), f"{metal}.text"))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(TOP)
    resistors = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal) for terminal in ("A", "B")]
        if any(net is None for net in nets):
            raise MappingError(f"resistor at {device.trans.disp} has an open terminal")
        resistors.append(
            {
                "nets": [net.name for net in nets],
                "width": device.parameter("W"),
                "length": device.parameter("L"),
                "x": device.trans.disp.x,
                "y": device.trans.disp.y,
            }
        )
    if not resistors:
        raise MappingError(f"no rppd found in {gds}")
    return resistors


def ladder(resistors):
    """Units and shunts by their nodes; dummies (both ends on vss) are left out."""
    units = {}
    shunts = {}
    dummies = 0
    for resistor in resistors:
        if resistor["nets"] == ["vss", "vss"]:
            dummies += 1
            continue
        low, high = sorted(node_of(name) for name in resistor["nets"])
        resistor["nodes"] = (low, high)
        if high - low == 1:
            resistor["row"] = low // COLUMNS
            units.setdefault(low, []).append(resistor)
        elif high - low == COLUMNS and low % COLUMNS == 0:
            resistor["row"] = low // COLUMNS
            shunts.setdefault(low // COLUMNS, []).append(resistor)
        else:
            raise MappingError(f"resistor at ({resistor['x']:.2f}, {resistor['y']:.2f}) joins {resistor['nets']}")
    if sorted(units) != list(range(TOP_NODE)) or any(len(found) != 1 for found in units.values()):
        raise MappingError("the units do not form 16 strings of 16, one unit between each pair of taps")
    if sorted(shunts) != list(range(ROWS)) or any(len(found) != 1 for found in shunts.values()):
        raise MappingError("the shunts do not join each coarse node to the next, one shunt each")
    return [found[0] for found in units.values()], [found[0] for found in shunts.values()], dummies


def micrometres(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def netlist_devices(path):
    """Ladder devices of ovars_matrix in a SPICE netlist, as (nodes, w, l) in um, dummies left out."""
    devices = []
    inside = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == TOP
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 4 and fields[4] == "rppd":
            if fields[1:3] == ["vss", "vss"]:
                continue
            size = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
            nodes = tuple(sorted(node_of(name) for name in fields[1:3]))
            devices.append((nodes, round(micrometres(size["w"]), 3), round(micrometres(size["l"]), 3)))
    if not devices:
        raise MappingError(f"{path} has no rppd in a subcircuit {TOP}")
    return sorted(devices)


def same_circuit(resistors, path):
    """The resistors read from the GDS are those of the extracted netlist, nodes and sizes alike."""
    drawn = sorted((resistor["nodes"], round(resistor["width"], 3), round(resistor["length"], 3)) for resistor in resistors)
    extracted = netlist_devices(path)
    if drawn != extracted:
        differ = sorted(set(drawn) ^ set(extracted))[:3]
        raise MappingError(f"the GDS and the netlist {path} differ, for example in {differ}")


def resistance(resistor, factor):
    width = resistor["width"]
    return SHEET_OHM * factor * resistor["length"] / width + 2 * HEAD_OHM_UM / width


def tap_voltages(resistors, factors):
    conductance = np.zeros((TOP_NODE + 1, TOP_NODE + 1))
    for resistor, factor in zip(resistors, factors):
        low, high = resistor["nodes"]
        value = 1.0 / resistance(resistor, factor)
        conductance[low, low] += value
        conductance[high, high] += value
        conductance[low, high] -= value
        conductance[high, low] -= value
    inner = slice(1, TOP_NODE)
    drive = -conductance[inner, 0] * VREFN - conductance[inner, TOP_NODE] * VREFP
    volts = np.empty(TOP_NODE + 1)
    volts[0] = VREFN
    volts[TOP_NODE] = VREFP
    volts[inner] = np.linalg.solve(conductance[inner, inner], drive)
    return volts[:TOP_NODE]


def peak_inl(resistors, position, centre):
    factors = [1.0 + GRADIENT_PER_UM * (position(resistor) - centre) for resistor in resistors]
    _, inl = dnl_inl(tap_voltages(resistors, factors))
    return abs(peak(inl))


def plain_order(resistors, axis):
    """The same resistors with the segments moved into plain order, each kind in its own slots."""
    moved = {}
    for kind in ("unit", "shunt"):
        members = [resistor for resistor in resistors if resistor["kind"] == kind]
        slots = sorted({round(resistor[axis], 3) for resistor in members})
        if len(slots) != ROWS:
            raise MappingError(f"the {kind}s do not lie in {ROWS} rows along x")
        for resistor in members:
            moved[id(resistor)] = slots[resistor["row"]]
    return lambda resistor: moved[id(resistor)]


def main():
    parser = argparse.ArgumentParser(description="Peak INL of the drawn matrix under linear gradients.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "ovars_matrix.gds"))
    parser.add_argument(
        "--netlist",
        default=os.environ.get("SIGNOFF_NETLIST"),
        help="extracted netlist that must hold the same resistors (default: $SIGNOFF_NETLIST)",
    )
    args = parser.parse_args()
    gds = Path(args.gds)
    try:
        if not gds.is_file():
            raise MappingError(f"no layout {gds}")
        units, shunts, dummies = ladder(extract(gds))
        if args.netlist:
            same_circuit(units + shunts, args.netlist)
        for resistor in units:
            resistor["kind"] = "unit"
        for resistor in shunts:
            resistor["kind"] = "shunt"
        resistors = units + shunts
        plain = plain_order(resistors, "y")
    except (MappingError, OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"mapped {len(units)} units, {len(shunts)} shunts and {dummies} dummies from {gds}")
    if args.netlist:
        print(f"the same resistors as {args.netlist}")

    # ACROSS THE STRINGS
    centre_y = np.mean([resistor["y"] for resistor in resistors])
    drawn_inl = peak_inl(resistors, lambda resistor: resistor["y"], centre_y)
    plain_inl = peak_inl(resistors, plain, centre_y)
    print(f"across_drawn_inl_lsb = {drawn_inl:.5f}")
    print(f"across_plain_inl_lsb = {plain_inl:.5f}")
    print(f"across_ratio = {drawn_inl / plain_inl:.4f}")

    # ALONG THE STRINGS
    centre_x = np.mean([resistor["x"] for resistor in resistors])
    print(f"along_bow_lsb = {peak_inl(resistors, lambda resistor: resistor['x'], centre_x):.5f}")


if __name__ == "__main__":
    main()
