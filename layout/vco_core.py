#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_core.py  Drawn VCO tank, parts stacked on its axis
# ------------------------------------------------------------------------------
# Writes the tank's GDS: python3 layout/vco_core.py build/layout/vco_core.gds

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import bank                                         # noqa: E402
import core                                         # noqa: E402
import varactors                                    # noqa: E402
from devices import LAYER, cuts, label, rect        # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The bank's units, the varactors and the pairs lie along the tp and tn spines
# in one run. The core is drawn upside down so that its pairs face the
# varactors and its filter array ends the cell, off the spines. The coil
# connects at the bank's end.

PART_GAP   = 3.0
RAIL_W     = 2.0
RAIL_GAP   = 1.5
RAIL_START = 3.0
PIN_H      = 2.0
BAR_H      = 1.5
BAR_PITCH  = 3.0
SPINE      = ((-6.0, -2.0), (2.0, 6.0))
POWER      = ("vss", "vdd")


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def upside_down(part, cell, y0):
    """A part drawn mirrored about its middle, with its spines cut back to
    the last via4 landing. Returns its info and the top of its landings."""
    scratch = gdstk.Cell("scratch")
    info = part.draw(scratch, 0.0, 0.0)
    height = info["height"]
    via4 = [p.bounding_box() for p in scratch.polygons
            if (p.layer, p.datatype) == LAYER["via4"]]
    reach = y0 + height - min(box[0][1] for box in via4) + 0.31
    for polygon in scratch.polygons:
        if (polygon.layer, polygon.datatype) == LAYER["m5"]:
            continue
        cell.add(polygon.copy().mirror((0, height / 2), (1, height / 2)).translate(0, y0))
    ports = {net: [(metal, (xa, y0 + height - yb, xb, y0 + height - ya))
                   for metal, (xa, ya, xb, yb) in shapes]
             for net, shapes in info["ports"].items()}
    return {**info, "ports": ports}, reach


def stubs_by_side(parts):
    """{side: {net: [(ya, yb, x_edge)]}} from the parts' met3 port stubs."""
    sides = {-1: {}, 1: {}}
    for name, info in parts:
        half = info["width"] / 2
        for net, shapes in info["ports"].items():
            if net in ("tp", "tn"):
                continue
            for metal, (xa, ya, xb, yb) in shapes:
                if metal != "m3":
                    raise ValueError(f"{name}: port {net} on {metal}, not met3")
                if abs(xa + half) < 1e-3:
                    sides[-1].setdefault(net, []).append((ya, yb, xa))
                elif abs(xb - half) < 1e-3:
                    sides[1].setdefault(net, []).append((ya, yb, xb))
                else:
                    raise ValueError(f"{name}: port {net} at {xa}..{xb} is on no boundary")
    return sides


def rail_plan(sides):
    """Each supply on both sides, each signal on the side with fewer rails."""
    plan = {side: [net for net in POWER if net in sides[side]] for side in (-1, 1)}
    for net in sorted({n for nets in sides.values() for n in nets} - set(POWER)):
        where = [side for side in (-1, 1) if net in sides[side]]
        plan[min(where, key=lambda side: (len(plan[side]), side))].append(net)
    return plan


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("vco_core")

    # parts, bottom to top
    parts = []
    y = 0.0
    for name, part in (("bank", bank), ("varactors", varactors)):
        info = part.draw(cell, 0.0, y)
        parts.append((name, info))
        y += info["height"] + PART_GAP
    info, spine_top = upside_down(core, cell, y)
    parts.append(("core", info))
    half = max(info["width"] for _, info in parts) / 2

    # spines from the coil pins to the pairs
    for x0, x1 in SPINE:
        rect(cell, "m5", x0, -PIN_H, x1, spine_top)

    # rails on met4 beside the parts, each fed by its stubs on met3
    sides = stubs_by_side(parts)
    floor = -(len(POWER) * BAR_PITCH + PIN_H + 1.0)
    pins = {}
    for side, nets in rail_plan(sides).items():
        for k, net in enumerate(nets):
            inner = half + RAIL_START + k * (RAIL_W + RAIL_GAP)
            x0, x1 = sorted((side * inner, side * (inner + RAIL_W)))
            stubs = sides[side][net]
            rect(cell, "m4", x0, floor, x1, max(yb for _, yb, _ in stubs))
            for ya, yb, edge in stubs:
                rect(cell, "m3", edge, ya, side * (inner + RAIL_W), yb)
                cuts(cell, "via3", x0, ya, x1, yb, 0.2, 0.2, 0.09)
            pins.setdefault(net, []).append((x0, x1))

    # supply rails of the two sides joined under the bank
    level = -BAR_PITCH
    for net in POWER:
        (l0, l1), (r0, r1) = sorted(pins[net])
        rect(cell, "m3", l0, level, r1, level + BAR_H)
        cuts(cell, "via3", l0, level, l1, level + BAR_H, 0.2, 0.2, 0.09)
        cuts(cell, "via3", r0, level, r1, level + BAR_H, 0.2, 0.2, 0.09)
        level -= BAR_PITCH

    # ports
    for net, spans in pins.items():
        x0, x1 = spans[0]
        label(cell, "m4", net, x0, floor, x1, floor + PIN_H)
    for net, (x0, x1) in zip(("tp", "tn"), SPINE):
        label(cell, "m5", net, x0, -PIN_H, x1, 0.0)
    return library


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco_core.py GDS")
    path = pathlib.Path(sys.argv[1])
    path.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(str(path))
