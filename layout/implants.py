#!/usr/bin/env python3
"""Implant enclosure check of one cell of a GDS, with KLayout's region checks on the flattened cell.

The kit's periphery rules ask 0.125 um of enclosure of diffusion (psd.5a, nsd.5a) and of tap
(psd.5b, nsd.5b) by the implant over it, except along a butting edge, where p and n active meet.
The sign-off DRC runs the kit's KLayout deck sky130A_mr.drc and Magic's drc(full), and neither
checks this enclosure (Magic gives the four names only to its checks of butted junctions), so
this check stands in for them.

Prints each violation with its rule and place, then `implants CELL: N violations`. Exits 0 with
none, 1 with any, and 2 when the check cannot decide (no GDS, no such cell, no active or implant
in the cell), which is never taken for a pass.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from kit import DIFF, NSDM, PSDM, TAP

ENCLOSURE = 0.125   # um, the kit's psd.5a, psd.5b, nsd.5a and nsd.5b

# rule, implant, the active it must enclose, the other implant (whose active it may butt)
RULES = (
    ("psd.5a", PSDM, DIFF, NSDM),
    ("psd.5b", PSDM, TAP, NSDM),
    ("nsd.5a", NSDM, DIFF, PSDM),
    ("nsd.5b", NSDM, TAP, PSDM),
)


class Undecided(Exception):
    pass


def regions(gds, cell):
    """The cell's layers that the rules read, each flattened into one merged region."""
    if not Path(gds).is_file():
        raise Undecided(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise Undecided(f"no cell {cell} in {gds}")
    read = {}
    for layer in (DIFF, TAP, PSDM, NSDM):
        index = layout.find_layer(*layer)
        read[layer] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    if read[DIFF].is_empty() and read[TAP].is_empty():
        raise Undecided(f"cell {cell} holds no diffusion or tap")
    if read[PSDM].is_empty() and read[NSDM].is_empty():
        raise Undecided(f"cell {cell} holds no implant")
    return layout.dbu, read


def violations(dbu, read):
    """(rule, x, y, enclosure in um) for each edge of active that its implant encloses by less
    than the rule, butting edges aside, at the middle of that edge."""
    active = read[DIFF] + read[TAP]
    limit = round(ENCLOSURE / dbu)
    found = []
    for rule, implant, layer, other in RULES:
        inside = read[layer] & read[implant]
        butting = inside.edges() & (active & read[other]).edges()
        # the implant's edge on the active's is an enclosure of zero, which the check reports
        pairs = read[implant].enclosing_check(inside, limit, False, db.Metrics.Euclidian)
        for pair in pairs.each():
            inner = db.Edges([pair.second])
            if (inner - butting).is_empty():
                continue
            middle = pair.second.bbox().center()
            found.append((rule, middle.x * dbu, middle.y * dbu, pair.distance() * dbu))
    return sorted(set(found))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args()
    try:
        dbu, read = regions(args.gds, args.cell)
        found = violations(dbu, read)
    except Undecided as reason:
        print(f"implants {args.cell}: cannot decide: {reason}")
        return 2
    for rule, x, y, distance in found:
        print(f"{rule}: enclosure {distance:.3f} um < {ENCLOSURE} um at ({x:.3f}, {y:.3f})")
    count = len(found)
    print(f"implants {args.cell}: {count} violation{'' if count == 1 else 's'}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
