#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

TOP = "rule_case"

# Layer numbers are typed in from the kit's layer table, not looked up, so that a wrong lookup in
# the rule script shows up as a failed case.
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# layers, width above, run above, least space, neighbour width (um)
WIDE_CASES = {
    "m1": (["Metal1"], 0.3, 1.0, 0.22, 0.2),
    "mn": (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24, 0.2),
}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def rotated(self, angle):
        self.layout.transform(db.ICplxTrans(1.0, angle, False, 0, 0))
        return self

    def write(self, path):
        self.layout.write(str(path))


# LU.B

def tie(case, x, y, cell=None):
    case.box("Activ", x, y, x + 1.0, y + 1.0, cell)
    case.box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2, cell)
    case.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58, cell)
    case.box("Metal1", x + 0.35, y + 0.35, x + 0.65, y + 0.65, cell)


def nplus_strip(case, left, right, y=0.25):
    case.box("Activ", left, y, right, y + 0.5)


def latchup_cases():
    cases = {}

    # Far end 25 um from the tie, whose edge is at x = 1
    case = Case()
    tie_cell = case.layout.create_cell("tie")
    tie(case, 0.0, 0.0, tie_cell)
    case.top.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans()))
    nplus_strip(case, 3.0, 26.0)
    cases["lu_b_far_end"] = case

    case = Case()
    tie(case, 0.0, 0.0)
    nplus_strip(case, 3.0, 20.0)
    cases["lu_b_within"] = case

    case = Case()
    tie(case, 0.0, 0.0)
    tie(case, 21.0, 0.0)
    nplus_strip(case, 3.0, 40.0)
    cases["lu_b_two_ties"] = case

    case = Case()
    tie(case, 0.0, 0.0)
    case.box("Activ", 10.0, 0.0, 11.0, 1.0)
    case.box("pSD", 9.8, -0.2, 11.2, 1.2)
    nplus_strip(case, 3.0, 26.0)
    cases["lu_b_tie_without_contact"] = case

    case = Case()
    tie(case, 0.0, 0.0)
    case.box("NWell", 2.0, -1.0, 28.0, 2.0)
    nplus_strip(case, 3.0, 26.0)
    cases["lu_b_in_nwell"] = case

    case = Case()
    tie(case, 0.0, 0.0)
    case.box("pSD", 2.8, 0.0, 26.2, 1.0)
    nplus_strip(case, 3.0, 26.0)
    cases["lu_b_covered_by_psd"] = case

    # A small N+ square off the tie corner: nearest corner 20.5 um away, or farthest corner 19.1 um
    # away at 45 degrees and 19.5 um away at 22.5 degrees
    offsets = {
        "lu_b_diagonal_far": (14.5, 14.5),
        "lu_b_diagonal_near": (13.3, 13.3),
        "lu_b_slant_far": (18.94, 7.85),
        "lu_b_slant_near": (17.82, 7.26),
    }
    for name, (x, y) in offsets.items():
        case = Case()
        tie(case, 0.0, 0.0)
        case.box("Activ", 1.0 + x, 1.0 + y, 1.2 + x, 1.2 + y)
        cases[name] = case

    # A tie ring 100 um across with one contact
    for name, strip in (("lu_b_ring_centre", (49.0, 51.0)), ("lu_b_ring_edge", (3.0, 21.5))):
        case = Case()
        for left, bottom, right, top in ((0, 0, 100, 2), (0, 98, 100, 100), (0, 0, 2, 100), (98, 0, 100, 100)):
            case.box("Activ", left, bottom, right, top)
            case.box("pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        case.box("Cont", 0.92, 0.92, 1.08, 1.08)
        case.box("Metal1", 0.85, 0.85, 1.15, 1.15)
        nplus_strip(case, strip[0], strip[1], y=49.75)
        cases[name] = case

    return cases


# WIDE-METAL SPACING

def pair(layer, wide_width, wide_length, neighbour_width, neighbour_length, space, neighbour_start=0.0):
    case = Case()
    case.box(layer, 0.0, 0.0, wide_length, wide_width)
    bottom = wide_width + space
    case.box(layer, neighbour_start, bottom, neighbour_start + neighbour_length, bottom + neighbour_width)
    return case


def wide_cases():
    cases = {}
    for rule, (layers, width, run, space, narrow) in WIDE_CASES.items():
        wide = width + 0.2
        close = space - 0.02
        for layer in layers:
            prefix = f"{rule}_e_{layer.lower()}"
            cases[f"{prefix}_close"] = pair(layer, wide, 5.0, narrow, 5.0, close)
            cases[f"{prefix}_apart"] = pair(layer, wide, 5.0, narrow, 5.0, space)
            cases[f"{prefix}_short_run"] = pair(layer, wide, 5.0, narrow, run, close, 2.0)
            cases[f"{prefix}_run_over"] = pair(layer, wide, 5.0, narrow, run + 0.01, close, 2.0)
            cases[f"{prefix}_not_wide"] = pair(layer, width, 5.0, width, 5.0, close)
            cases[f"{prefix}_both_wide"] = pair(layer, wide, 5.0, wide, 5.0, close)
            cases[f"{prefix}_close_r90"] = pair(layer, wide, 5.0, narrow, 5.0, close).rotated(90)
            cases[f"{prefix}_apart_r90"] = pair(layer, wide, 5.0, narrow, 5.0, space).rotated(90)
            cases[f"{prefix}_close_r45"] = pair(layer, wide, 5.0, narrow, 5.0, close).rotated(45)

            # Two neighbour pieces of 0.8 um with a 10 nm jog make one run of 1.6 um
            case = pair(layer, wide, 5.0, narrow, 0.8, close, 1.0)
            bottom = wide + close + 0.01
            case.box(layer, 1.8, bottom, 2.6, bottom + narrow)
            cases[f"{prefix}_jog"] = case

            # A stub of 20 nm towards the neighbour leaves one run of 2 um, and a bridge makes two
            # notches of 0.95 um and 0.85 um
            case = pair(layer, wide, 2.0, narrow, 2.0, close)
            case.box(layer, 0.95, wide, 0.95 + narrow, wide + 0.02)
            cases[f"{prefix}_stub"] = case
            case = pair(layer, wide, 2.0, narrow, 2.0, close)
            case.box(layer, 0.95, wide, 0.95 + narrow, wide + close)
            cases[f"{prefix}_bridge"] = case

            prefix = f"{rule}_f_{layer.lower()}"
            cases[f"{prefix}_close"] = pair(layer, 10.5, 20.0, 10.5, 12.0, 0.5, 4.0)
            cases[f"{prefix}_apart"] = pair(layer, 10.5, 20.0, 10.5, 12.0, 0.6, 4.0)
            cases[f"{prefix}_short_run"] = pair(layer, 10.5, 20.0, 10.5, 10.0, 0.5, 4.0)
            cases[f"{prefix}_not_wide"] = pair(layer, 10.0, 20.0, 10.0, 20.0, 0.5)

    cases["tm2_close"] = pair("TopMetal2", 5.5, 80.0, 2.0, 60.0, 4.9, 10.0)
    cases["tm2_apart"] = pair("TopMetal2", 5.5, 80.0, 2.0, 60.0, 5.0, 10.0)
    cases["tm2_short_run"] = pair("TopMetal2", 5.5, 80.0, 2.0, 50.0, 4.9, 10.0)
    cases["tm2_not_wide"] = pair("TopMetal2", 5.0, 80.0, 5.0, 80.0, 4.9)
    return cases


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in {**latchup_cases(), **wide_cases()}.items():
        case.write(folder / f"{name}.gds")


if __name__ == "__main__":
    main()
