#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LATCHUP_REACH_UM = 20.0
CIRCLE_POINTS = 256

# rule, layers, width above, run above, least space (um)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


# LAYERS

def kit_layers(pdk_root):
    path = Path(pdk_root) / LAYER_PROPERTIES
    if not path.is_file():
        raise RuleError(f"no layer properties file at {path}")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    return layers, path


class Design:
    def __init__(self, gds, top, layers, layer_file):
        if not Path(gds).is_file():
            raise RuleError(f"no GDS file {gds}")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.cell = self.layout.cell(top)
        if self.cell is None:
            raise RuleError(f"no cell {top} in {gds}")
        self.dbu = self.layout.dbu
        self.kit_layers = layers
        self.layer_file = layer_file

    def region(self, name):
        if name not in self.kit_layers:
            raise RuleError(f"layer {name} is not in {self.layer_file}")
        layer, datatype = self.kit_layers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def to_dbu(self, value_um):
        return int(round(value_um / self.dbu))

    def box_um(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}; "
                f"{box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


# LU.B

def circle(radius):
    # Vertices are truncated towards the centre, so the reach is never overstated.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup_violations(design):
    activ = design.region("Activ.drawing")
    psd = design.region("pSD.drawing")
    nsd_block = design.region("nSD.block")
    nwell = design.region("NWell.drawing")
    contacts = design.region("Cont.drawing") & design.region("Metal1.drawing")

    nplus = activ - psd - nsd_block - nwell
    ptap = (activ & psd) - nwell
    ties = ptap.overlapping(contacts)

    # The kit's deck passes an N+ area that touches a tie's reach anywhere, however long it is,
    # so here every part of the area must lie inside the reach.
    reach = ties.minkowski_sum(circle(design.to_dbu(LATCHUP_REACH_UM)))
    outside = (nplus - reach).merged()
    found = []
    for polygon in outside.each():
        area = polygon.area() * design.dbu ** 2
        found.append(f"violation LU.b N+ beyond {LATCHUP_REACH_UM:g} um of a substrate tie at "
                     f"{design.box_um(polygon.bbox())}, area {area:.3f} um2")
    return found, nplus.count(), ties.count()


# WIDE-METAL SPACING

def direction_key(edge):
    angle = math.degrees(math.atan2(edge.dy(), edge.dx())) % 180.0
    return round(angle, 2) % 180.0


def run_length(polygon, key):
    angle = math.radians(key)
    along = [point.x * math.cos(angle) + point.y * math.sin(angle) for point in polygon.each_point_hull()]
    return max(along) - min(along)


def wide_spacing_violations(design, rule, layer, width_um, run_um, space_um):
    metal = design.region(f"{layer}.drawing")
    half = design.to_dbu(width_um / 2.0)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Edges are checked because a separation check of the wide part against the metal skips a
    # neighbour that is wide too. The opened outline runs straight past a short stub, so a stub that
    # does not reach the neighbour leaves the run whole.
    pairs = wide.edges().separation_check(metal.edges(), design.to_dbu(space_um), False, db.Region.Projection)

    # Gaps beside one edge direction are merged before the run is measured, so a jog in the
    # neighbour does not split one run into short ones.
    gaps = {}
    for pair in pairs.each():
        key = direction_key(pair.first)
        gaps.setdefault(key, []).append(pair)
    found = []
    for key, group in sorted(gaps.items()):
        merged = db.Region([pair.polygon(0) for pair in group]).merged()
        for polygon in merged.each():
            run = run_length(polygon, key)
            if run <= design.to_dbu(run_um):
                continue
            inside = [pair for pair in group if pair.polygon(0).bbox().inside(polygon.bbox())]
            space = min(pair.distance() for pair in inside) * design.dbu
            found.append(f"violation {rule} {layer} space {space:.3f} um over a run of {run * design.dbu:.3f} um "
                         f"beside a line wider than {width_um:g} um (least {space_um:g} um) at "
                         f"{design.box_um(polygon.bbox())}")
    return found


# MAIN

def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS on IHP SG13G2")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--gate", action="store_true", help="exit 1 when any rule is broken")
    arguments = parser.parse_args()

    try:
        layers, layer_file = kit_layers(os.environ.get("PDK_ROOT", "/opt/pdk"))
        design = Design(arguments.gds, arguments.top, layers, layer_file)
        latchup, nplus_count, tie_count = latchup_violations(design)
        wide = {}
        for rule, rule_layers, width_um, run_um, space_um in WIDE_RULES:
            wide[rule] = []
            for layer in rule_layers:
                wide[rule] += wide_spacing_violations(design, rule, layer, width_um, run_um, space_um)
    except (RuleError, RuntimeError, ElementTree.ParseError) as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    for line in latchup:
        print(line)
    for rule in wide:
        for line in wide[rule]:
            print(line)
    print(f"lu_b_nplus_areas = {nplus_count}")
    print(f"lu_b_ties = {tie_count}")
    print(f"lu_b_violations = {len(latchup)}")
    for rule in wide:
        print(f"{rule.lower().replace('.', '_')}_violations = {len(wide[rule])}")
    print(f"metal_wide_spacing_violations = {sum(len(lines) for lines in wide.values())}")
    broken = len(latchup) + sum(len(lines) for lines in wide.values())
    return 1 if arguments.gate and broken else 0


if __name__ == "__main__":
    sys.exit(main())
