#!/usr/bin/env python3
# Draws ovars_matrix with the kit's rppd PCell, taking every size from circuits/gen_matrix.py.
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "circuits"))
import gen_matrix  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

ROWS = gen_matrix.ROWS
COLUMNS = gen_matrix.COLUMNS

# Segment r (string r with shunt r) lies at POSITION[r], counted upwards. The partial sums of
# the positions' offsets from the centre peak at 4 pitches, against 32 in plain order, so a
# linear gradient across the strings hardly moves the coarse nodes.
POSITION = [4, 7, 8, 9, 6, 10, 5, 12, 3, 13, 2, 14, 1, 15, 0, 11]

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "EXTBlock": (111, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

VIA = 0.19
VIA_END = 0.05  # metal beyond a via along a wire
PAD = 0.72  # Metal2 and Metal3 landing pads, long enough for the minimum area
TRACK = 0.2  # Metal2 and Metal3 tap wires
TRACK_PITCH = 0.46  # 8 taps per layer across one unit
TRACK_START = 0.43  # first tap wire right of the left head, clear of the via stack there
STUB = 0.4  # Metal1 from a tap to its wire
STRAP = 0.4  # Metal1 over a dummy
ROUTE = 0.24  # Metal4 and Metal2 runs to the coarse-node channel
NODE_PITCH = 0.5
RING = 0.8  # substrate tie, Activ width
RING_GAP = 0.6  # from any resistor to the tie
TIE_GAP = 0.4  # between ptap1 bars at the corners
EXIT = 0.6  # tap wires end this far below the tie ring


def snap(value):
    return round(value * 200) / 200


def parse_size(text):
    params = dict(item.split("=", 1) for item in text.split())
    if set(params) != {"w", "l", "b"}:
        raise SystemExit(f"rppd size {text!r} is not w, l and b")
    return params


def device_sizes():
    """Size of every device, as the generator writes it into the schematic."""
    sizes = {}
    for line in gen_matrix.netlist().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XR") and len(fields) >= 5 and fields[4] == "rppd":
            sizes[fields[0]] = " ".join(fields[5:])
    expected = {f"XRS{row}" for row in range(ROWS)}
    expected |= {f"XRU{row}_{column}" for row in range(ROWS) for column in range(COLUMNS)}
    if set(sizes) != expected:
        raise SystemExit("the generator's netlist does not hold exactly the 16 shunts and 256 units")
    return sizes


class Resistor:
    """An rppd PCell turned to lie along x, with its box moved to the origin."""

    def __init__(self, layout, size):
        self.cell = layout.create_cell("rppd", "SG13_dev", parse_size(size))
        if self.cell is None:
            raise SystemExit("the kit's library SG13_dev has no rppd PCell")
        turn = db.DCplxTrans(1, 270, False, 0, 0)
        box = self.cell.dbbox().transformed(turn)
        self.trans = db.DCplxTrans(1, 270, False, -box.left, -box.bottom)
        self.width = box.width()
        self.height = box.height()
        metal = layout.layer(*LAYERS["Metal1"])
        heads = sorted(
            (shape.dbbox().transformed(self.trans) for shape in self.cell.each_shape(metal)),
            key=lambda head: head.left,
        )
        if len(heads) != 2:
            raise SystemExit(f"rppd {size} has {len(heads)} Metal1 heads, not 2")
        self.left_head, self.right_head = heads

    def place(self, top, x, y):
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DCplxTrans(x, y) * self.trans))
        return (self.left_head.moved(x, y), self.right_head.moved(x, y))


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        )

    def via(self, layer, x, y):
        half = VIA / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def vertical(self, layer, x, y1, y2, width=TRACK):
        reach = VIA / 2 + VIA_END
        self.box(layer, x - width / 2, min(y1, y2) - reach, x + width / 2, max(y1, y2) + reach)

    def horizontal(self, layer, y, x1, x2, width=ROUTE):
        reach = VIA / 2 + VIA_END
        self.box(layer, min(x1, x2) - reach, y - width / 2, max(x1, x2) + reach, y + width / 2)

    def stack(self, x, y, upto):
        """Vias from Metal1 up to Metal2, Metal3 or Metal4 at one point, with landing pads."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4"]
        vias = ["Via1", "Via2", "Via3"]
        for level in range(order.index(upto)):
            self.via(vias[level], x, y)
            if level > 0:
                self.pad(order[level], x, y)

    def pad(self, layer, x, y):
        self.box(layer, x - TRACK / 2, y - PAD / 2, x + TRACK / 2, y + PAD / 2)

    def label(self, layer, name, left, bottom, right, top):
        pin = self.layout.layer(*PIN[layer])
        text = self.layout.layer(*TEXT[layer])
        self.top.shapes(pin).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))
        self.top.shapes(text).insert(db.DText(name, db.DTrans(snap((left + right) / 2), snap((bottom + top) / 2))))


def tap_name(code):
    if code == 0:
        return "vrefn"
    if code == ROWS * COLUMNS:
        return "vrefp"
    return f"t{code}"


def draw(out):
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ovars_matrix")
    pen = Drawing(layout, top)

    sizes = device_sizes()
    cells = {}

    def resistor(size):
        if size not in cells:
            cells[size] = Resistor(layout, size)
        return cells[size]

    unit = resistor(gen_matrix.UNIT)
    shunt = resistor(gen_matrix.SHUNT)
    for size in sizes.values():
        resistor(size)
    unit_pitch = max(cells[sizes[f"XRU{r}_{c}"]].width for r in range(ROWS) for c in range(COLUMNS))
    row_pitch = max(cells[sizes[f"XRU{r}_{c}"]].height for r in range(ROWS) for c in range(COLUMNS))
    shunt_pitch = max(cells[sizes[f"XRS{r}"]].height for r in range(ROWS))
    shunt_length = max(cells[sizes[f"XRS{r}"]].width for r in range(ROWS))

    # FLOORPLAN
    ring_inner = RING_GAP
    x0 = RING + ring_inner  # left edge of the dummy column
    y0 = EXIT + RING + ring_inner  # bottom edge of the dummy row
    strings_right = x0 + (COLUMNS + 2) * unit_pitch
    strings_top = y0 + (ROWS + 2) * row_pitch
    bar_left = strings_right + 0.3
    bar_right = bar_left + 0.6
    channel = bar_right + 0.6  # node 0's wire
    shunt_left = snap(channel + ROWS * NODE_PITCH + 0.6)
    shunt_right = shunt_left + shunt_length
    shunt_top = y0 + (ROWS + 2) * shunt_pitch
    inner_top = max(strings_top, shunt_top) + ring_inner
    inner_right = shunt_right + ring_inner

    def unit_x(column):
        return x0 + (column + 1) * unit_pitch

    def row_y(position):
        return y0 + (position + 1) * row_pitch

    def shunt_y(position):
        return y0 + (position + 1) * shunt_pitch

    def track_x(column, position):
        head = unit.left_head.moved(unit_x(column), 0)
        return head.center().x + TRACK_START + (position % 8) * TRACK_PITCH

    def node_x(node):
        return channel + node * NODE_PITCH

    head_middle = (unit.left_head.bottom + unit.left_head.top) / 2
    exit_y = 0.0

    # STRINGS
    segment_at = {position: row for row, position in enumerate(POSITION)}
    node_points = {node: [] for node in range(ROWS + 1)}
    for position in range(ROWS):
        row = segment_at[position]
        y = row_y(position)
        middle = y + head_middle
        heads = [cells[sizes[f"XRU{row}_{c}"]].place(top, unit_x(c), y) for c in range(COLUMNS)]

        # Rows in the lower half take Metal2 and those in the upper half Metal3, so the Metal2 pad
        # under a Metal3 tap never meets a Metal2 wire coming down from above.
        for column in range(COLUMNS):
            left = heads[column][0]
            if column > 0:
                before = heads[column - 1][1]
                pen.box("Metal1", before.left, before.bottom, left.right, left.top)
            x = track_x(column, position)
            pen.box("Metal1", left.left, middle - STUB / 2, x + VIA / 2 + VIA_END, middle + STUB / 2)
            pen.via("Via1", x, middle)
            layer = "Metal2" if position < 8 else "Metal3"
            if layer == "Metal3":
                pen.pad("Metal2", x, middle)
                pen.via("Via2", x, middle)
            pen.vertical(layer, x, middle, exit_y + VIA / 2 + VIA_END)
            name = tap_name(COLUMNS * row + column)
            pen.label(layer, name, x - TRACK / 2, exit_y, x + TRACK / 2, exit_y + 0.4)

        # Both ends climb to Metal4 on their own heads and run to the channel.
        first = heads[0][0]
        last = heads[-1][1]
        upper = middle + 0.25
        lower = middle - 0.25
        pen.stack(first.center().x, upper, "Metal4")
        pen.horizontal("Metal4", upper, first.center().x, node_x(row))
        pen.via("Via3", node_x(row), upper)
        node_points[row].append(upper)
        pen.stack(last.center().x, lower, "Metal4")
        pen.horizontal("Metal4", lower, last.center().x, node_x(row + 1))
        pen.via("Via3", node_x(row + 1), lower)
        node_points[row + 1].append(lower)

    # SHUNTS
    for position in range(ROWS):
        row = segment_at[position]
        y = shunt_y(position)
        left, right = cells[sizes[f"XRS{row}"]].place(top, shunt_left, y)
        # the far head comes back over the shunt on Metal2, above the near head's run
        low = left.bottom + 0.3 * left.height()
        high = left.bottom + 0.7 * left.height()
        pen.via("Via1", left.center().x, low)
        pen.horizontal("Metal2", low, left.center().x, node_x(row))
        pen.via("Via2", node_x(row), low)
        node_points[row].append(low)
        pen.via("Via1", right.center().x, high)
        pen.horizontal("Metal2", high, right.center().x, node_x(row + 1))
        pen.via("Via2", node_x(row + 1), high)
        node_points[row + 1].append(high)

    # COARSE-NODE CHANNEL
    for node, points in node_points.items():
        pen.vertical("Metal3", node_x(node), min(points), max(points))
    vrefp_x = node_x(ROWS)
    vrefp_y = (min(node_points[ROWS]) + max(node_points[ROWS])) / 2
    pen.label("Metal3", "vrefp", vrefp_x - TRACK / 2, vrefp_y - 0.2, vrefp_x + TRACK / 2, vrefp_y + 0.2)

    # DUMMIES
    # Both heads of every dummy are strapped to vss on Metal1; netgen drops them as shorted.
    for position in (-1, ROWS):
        y = row_y(position)
        middle = y + head_middle
        for column in range(-1, COLUMNS + 1):
            unit.place(top, unit_x(column), y)
        pen.box("Metal1", RING, middle - STRAP / 2, bar_right, middle + STRAP / 2)
    for position in range(ROWS):
        y = row_y(position)
        middle = y + head_middle
        _, inside = unit.place(top, unit_x(-1), y)
        pen.box("Metal1", RING, middle - STRAP / 2, inside.right, middle + STRAP / 2)
        inside, _ = unit.place(top, unit_x(COLUMNS), y)
        pen.box("Metal1", inside.left, middle - STRAP / 2, bar_right, middle + STRAP / 2)
    for position in (-1, ROWS):
        y = shunt_y(position)
        left, right = shunt.place(top, shunt_left, y)
        middle = left.center().y
        pen.box("Metal1", left.left, middle - STRAP / 2, inner_right + RING, middle + STRAP / 2)

    # IMPLANT AND EXTRACTION MARKERS
    # The PCells leave 40 nm slivers of pSD and EXTBlock between neighbours; one box per block closes them.
    for layer in ("pSD", "EXTBlock"):
        pen.box(layer, x0, y0, strings_right, strings_top)
        pen.box(layer, shunt_left, y0, shunt_right, shunt_top)

    # SUBSTRATE TIE RING ON VSS
    ring_bottom = EXIT
    outer = db.DBox(0, ring_bottom, inner_right + RING, inner_top + RING)
    inner = db.DBox(RING, ring_bottom + RING, inner_right, inner_top)
    pen.box("Metal1", bar_left, inner.bottom, bar_right, strings_top)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    # The top and bottom bars take the corners. A gap keeps the contact arrays of neighbouring
    # ptap1 bars apart, and the Metal1 of the ring bridges it.
    bars = [
        sides[0],
        sides[1],
        db.DBox(sides[2].left, sides[2].bottom + TIE_GAP, sides[2].right, sides[2].top - TIE_GAP),
        db.DBox(sides[3].left, sides[3].bottom + TIE_GAP, sides[3].right, sides[3].top - TIE_GAP),
    ]
    for bar in bars:
        tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{bar.width():.3f}u", "l": f"{bar.height():.3f}u"})
        if tie is None:
            raise SystemExit("the kit's library SG13_dev has no ptap1 PCell")
        top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(bar.left, bar.bottom)))
    for side in sides:
        pen.box("Metal1", side.left, side.bottom, side.right, side.top)
    pen.label("Metal1", "vss", outer.left, outer.bottom, outer.left + RING, outer.bottom + RING)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"ovars_matrix: {box.width():.2f} um x {box.height():.2f} um = {box.area():.0f} um2 -> {out}")


def main():
    parser = argparse.ArgumentParser(description="Draw ovars_matrix into a GDS file.")
    parser.add_argument("out", nargs="?", default=str(ROOT / "build" / "gds" / "ovars_matrix.gds"))
    args = parser.parse_args()
    if not KIT.is_dir():
        raise SystemExit(f"no KLayout PCells of the kit under {KIT}")
    draw(Path(args.out))


if __name__ == "__main__":
    main()
