# ------------------------------------------------------------------------------
# devices.py  SKY130 layers, vias and kit devices for gdstk
# ------------------------------------------------------------------------------

import math

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "capm": (89, 44), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5),
         "m4": (71, 5), "m5": (72, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16),
       "m4": (71, 16), "m5": (72, 16)}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """Rectangle on a named layer, corners snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, metal, text, x0, y0, x1, y1):
    """A port: a pin shape and its label on the metal that carries it."""
    number, datatype = PIN[metal]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=number, datatype=datatype))
    number, datatype = LABEL[metal]
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=number, texttype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin=0.0):
    """As many square cuts as fit in the box, less margin, centred."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    nx = max(1, int(math.floor((x1 - x0 - 2 * margin - size) / pitch + 1e-6)) + 1)
    ny = max(1, int(math.floor((y1 - y0 - 2 * margin - size) / pitch + 1e-6)) + 1)
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * pitch, sy + j * pitch,
                 sx + i * pitch + size, sy + j * pitch + size)


# Cut size, cut space, lower metal enclosure, upper metal enclosure
VIA = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.09, 0.065),
    ("m4", "m5"): ("via4", 0.80, 0.80, 0.19, 0.31),
}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]


def via(cell, lower, upper, x0, y0, x1, y1):
    """Cuts and metal from one metal up to another over a box."""
    i, j = METALS.index(lower), METALS.index(upper)
    for k in range(i, j):
        name, size, space, enc_lo, enc_hi = VIA[(METALS[k], METALS[k + 1])]
        margin = max(enc_lo, enc_hi)
        cuts(cell, name, x0, y0, x1, y1, size, space, margin)
    for k in range(i, j + 1):
        rect(cell, METALS[k], x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# MOS transistor
# ------------------------------------------------------------------------------

class Mos:
    """A drawn transistor: fingers along x, gates joined by a poly bar.

    stripes: x centres of the source/drain columns, left to right; even
    columns are the source, odd ones the drain. Each column carries li1 and
    met1 over the diffusion from y0 to y1. gate: the met1 gate bar's box.
    """


def mos(cell, kind, x, y, wf, l, nf, sd=None, gate="top", implant=True):
    """A multi-finger nfet or pfet with its lower-left diffusion corner at (x, y)."""
    sd = sd if sd is not None else 0.33
    pitch = l + sd
    end = 0.29                         # diffusion beyond the last gate: contact 0.17 plus 0.06 each side
    length = 2 * end + nf * l + (nf - 1) * sd
    rect(cell, "diff", x, y, x + length, y + wf)
    m = Mos()
    m.x0, m.y0, m.x1, m.y1 = x, y, x + length, y + wf
    m.stripes = []
    for k in range(nf + 1):
        if k == 0:
            cx = x + 0.06 + 0.085
        elif k == nf:
            cx = x + length - 0.06 - 0.085
        else:
            cx = x + end + k * l + (k - 1) * sd + sd / 2
        m.stripes.append(snap(cx))
        rect(cell, "li", cx - 0.085, y, cx + 0.085, y + wf)
        cuts(cell, "licon", cx - 0.085, y, cx + 0.085, y + wf, 0.17, 0.17, 0.06)
        cuts(cell, "mcon", cx - 0.085, y, cx + 0.085, y + wf, 0.17, 0.19, 0.06)
        rect(cell, "m1", cx - 0.13, y, cx + 0.13, y + wf)
    # gates
    top = gate == "top"
    bar_gap = 0.30                     # poly bar this far from the diffusion; licon on it 0.38 away
    bar_h = 0.33
    by0 = y + wf + bar_gap if top else y - bar_gap - bar_h
    by1 = by0 + bar_h
    gx = []
    for k in range(nf):
        g0 = x + end + k * pitch
        gx.append((g0, g0 + l))
        if top:
            rect(cell, "poly", g0, y - 0.13, g0 + l, by1)
        else:
            rect(cell, "poly", g0, by0, g0 + l, y + wf + 0.13)
    px0, px1 = x + end, x + length - end
    rect(cell, "poly", px0, by0, px1, by1)
    # contacts on the bar
    cuts(cell, "licon", px0, by0, px1, by1, 0.17, 0.17, 0.08)
    rect(cell, "npc", px0 - 0.1, by0, px1 + 0.1, by1)
    rect(cell, "li", px0, by0, px1, by1)
    cuts(cell, "mcon", px0, by0, px1, by1, 0.17, 0.19, 0.08)
    rect(cell, "m1", px0, by0, px1, by1)
    m.gate = (px0, by0, px1, by1)
    m.gates = gx
    if implant:
        layer = "nsdm" if kind == "n" else "psdm"
        rect(cell, layer, x - 0.125, y - 0.125, x + length + 0.125, y + wf + 0.125)
        if kind == "p":
            rect(cell, "nwell", x - 0.18, y - 0.18, x + length + 0.18, y + wf + 0.18)
    return m


def strap(cell, m, which, y0, y1, x0=None, x1=None):
    """A met2 bar across the device joining the source (0) or drain (1) columns."""
    x0 = m.x0 if x0 is None else x0
    x1 = m.x1 if x1 is None else x1
    rect(cell, "m2", x0, y0, x1, y1)
    for k, cx in enumerate(m.stripes):
        if k % 2 == which:
            cuts(cell, "via1", cx - 0.13, y0, cx + 0.13, y1, 0.15, 0.17, 0.055)
    return (x0, y0, x1, y1)


def tap(cell, kind, x0, y0, x1, y1, well=None):
    """A substrate (p) or well (n) tap strip with li1 and met1 over it."""
    rect(cell, "tap", x0, y0, x1, y1)
    cuts(cell, "licon", x0, y0, x1, y1, 0.17, 0.17, 0.06)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0, y0, x1, y1, 0.17, 0.19, 0.06)
    rect(cell, "m1", x0, y0, x1, y1)
    layer = "psdm" if kind == "p" else "nsdm"
    rect(cell, layer, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n" and well is None:
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------

def mim(cell, x, y, w, l, pitch=0.4):
    """cap_mim_m3_1 of w by l with its lower-left capm corner at (x, y).

    The top plate is met4 over the capm; the bottom plate is met3 around it.
    Returns the met3 and met4 boxes.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    cuts(cell, "via3", x, y, x + w, y + l, 0.2, pitch - 0.2, 0.2)
    top = rect(cell, "m4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    return bottom, top


# ------------------------------------------------------------------------------
# Poly resistor
# ------------------------------------------------------------------------------

def res_segment(cell, x, y, length, marks=True):
    """One straight res_high_po of 0.35 um by length, body from y to y + length.

    Its heads end in met1 boxes, returned as (low, high).
    """
    w = 0.35
    rect(cell, "poly", x, y - 2.08, x + w, y + length + 2.08)
    rect(cell, "polyres", x, y, x + w, y + length)
    heads = []
    for h0, h1 in ((y - 2.0, y), (y + length, y + length + 2.0)):
        rect(cell, "licon", x + 0.08, h0, x + 0.27, h1)
        rect(cell, "li", x, h0 - 0.08, x + w, h1 + 0.08)
        cuts(cell, "mcon", x, h0, x + w, h1, 0.17, 0.19, 0.0)
        heads.append(rect(cell, "m1", x + 0.05, h0 - 0.055, x + 0.30, h1 + 0.05))
    if marks:
        rect(cell, "rpm", x - 0.46, y - 2.28, x + w + 0.46, y + length + 2.28)
        rect(cell, "psdm", x - 0.775, y - 2.855, x + w + 0.775, y + length + 2.855)
        rect(cell, "npc", x - 0.095, y - 2.175, x + w + 0.095, y + length + 2.175)
    return heads
