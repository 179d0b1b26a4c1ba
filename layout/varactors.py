# ------------------------------------------------------------------------------
# varactors.py  Tank varactors, coupling MIMs, feeds and fixed MIM
# ------------------------------------------------------------------------------


from devices import cuts, mim, mos, rect, res_segment, snap, strap, via

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# x is measured outward from the tank axis (u), y up from the part's bottom edge.
HALF_WIDTH     = 37.95
HEIGHT         = 25.55
SPINE          = (2.0, 6.0)

RAIL           = {"vss": (0.5, 1.5), "vvar2": (2.0, 3.0),
                  "vvar1": (3.5, 4.5), "vtune": (5.0, 6.0)}
STUB           = 2.0

UNIT           = {1: 7.75, 2: 22.75}    # inner capm edge of each group
PITCH          = UNIT[2] - UNIT[1]
CAP_SIDE       = 11.25
CAP_Y          = 12.9
FINGER_W       = 4.0
FINGER_L       = 1.0
FINGERS        = 8
VAR_X          = 0.18                   # diffusion start inside the unit
VAR_Y          = 7.4
TAP_W          = 0.5
TAP_INNER      = -0.9
TAP_OUTER      = 11.47
TAP_FLOOR      = (6.4, 6.9)
FEED_X         = 12.8
FEED_L         = 11.5
FEED_Y         = 6.5                    # lower end of the resistor body

FIXED_SIDE     = 10.2                   # 10.0 and 10.15 trip Magic's MiM contact width rule under the via4 landing
FIXED_Y        = 8.9
LANDING        = 22.4                   # spine landings above the fixed MIM


def _side(x0, sign):
    """Box drawing in axis coordinates for one half of the part."""
    def box(u0, u1):
        a, b = x0 + sign * u0, x0 + sign * u1
        return min(a, b), max(a, b)
    return box


# ------------------------------------------------------------------------------
# Substrate tap
# ------------------------------------------------------------------------------

def _tap(cell, x0, y0, x1, y1, inset=(0, 0, 0, 0)):
    """ptap piece whose cuts stay clear of the pieces it abuts.

    prims.tap keeps its cuts 0.06 um from every edge, which breaks licon.7 and
    li.5 at the corners of a strip over 0.5 um wide and crowds the cuts of two
    abutting strips. Here licons keep 0.12 um, and the cut field is pulled in
    by inset (left, bottom, right, top) where a piece abuts another.
    """
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "li", x0, y0, x1, y1)
    rect(cell, "m1", x0, y0, x1, y1)
    rect(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cx0, cy0 = x0 + inset[0], y0 + inset[1]
    cx1, cy1 = x1 - inset[2], y1 - inset[3]
    cuts(cell, "licon", cx0, cy0, cx1, cy1, 0.17, 0.17, 0.12)
    cuts(cell, "mcon", cx0, cy0, cx1, cy1, 0.17, 0.19, 0.06)


# ------------------------------------------------------------------------------
# Varactor unit
# ------------------------------------------------------------------------------

def _unit(cell, x0, y0, sign, group):
    """Coupling MIM over its varactor, with the feed on the outer side."""
    box = _side(x0, sign)
    base = UNIT[group]

    def u(offset):
        return base + offset

    # coupling MIM
    cx, _ = box(u(0), u(CAP_SIDE))
    mim(cell, cx, y0 + CAP_Y, CAP_SIDE, CAP_SIDE)

    # varactor
    length = 2 * 0.29 + FINGERS * FINGER_L + (FINGERS - 1) * 0.33
    vx, _ = box(u(VAR_X), u(VAR_X + length))
    device = mos(cell, "n", vx, y0 + VAR_Y, FINGER_W, FINGER_L, FINGERS)

    # source and drain both on the group's vvar rail
    band = (y0 + VAR_Y + 0.2, y0 + VAR_Y + FINGER_W - 0.2)
    strap(cell, device, 0, *band)
    strap(cell, device, 1, *band)
    middle = VAR_X + length / 2
    lx0, lx1 = box(u(middle - 1.0), u(middle + 1.0))
    rail = RAIL["vvar%d" % group]
    rect(cell, "m2", lx0, y0 + rail[0], lx1, band[1])
    via(cell, "m2", "m3", lx0, y0 + rail[0], lx1, y0 + rail[1])

    # gate bar up to the bottom plate
    gx0, gy0, gx1, gy1 = device.gate
    via(cell, "m1", "m3", gx0, gy0, gx1, gy1 + 0.47)
    px0, px1 = box(u(-0.14), u(CAP_SIDE + 0.14))
    rect(cell, "m3", px0, gy0, px1, y0 + CAP_Y)

    # ptap ring, open above the gate bar
    for offset in (TAP_INNER, TAP_OUTER):
        tx0, tx1 = box(u(offset), u(offset + TAP_W))
        _tap(cell, tx0, y0 + RAIL["vss"][1], tx1, gy1, inset=(0, 0.2, 0, 0))
    fx0, fx1 = box(u(TAP_INNER + TAP_W), u(TAP_OUTER))
    _tap(cell, fx0, y0 + TAP_FLOOR[0], fx1, y0 + TAP_FLOOR[1], inset=(0.2, 0, 0.2, 0))

    # feed resistor
    rx, _ = box(u(FEED_X), u(FEED_X + 0.35))
    res_segment(cell, rx, y0 + FEED_Y, FEED_L)

    # One psdm sheet covers the feed and both flanking taps, because the
    # separate implants would leave gaps under the 0.38 um psdm spacing.
    sx0, sx1 = box(u(TAP_OUTER - 0.125), u(PITCH + TAP_INNER + TAP_W + 0.125))
    rect(cell, "psdm", sx0, y0 + RAIL["vss"][0] - 0.125,
         sx1, y0 + FEED_Y + FEED_L + 2.855)

    # feed ends: vtune below, gate plate above
    hx0, hx1 = box(u(FEED_X - 0.4), u(FEED_X + 0.6))
    via(cell, "m1", "m3", hx0, y0 + RAIL["vtune"][0], hx1, y0 + RAIL["vtune"][1])
    head = y0 + FEED_Y + FEED_L
    hx0, hx1 = box(u(CAP_SIDE + 0.35), u(FEED_X + 0.6))
    via(cell, "m1", "m3", hx0, head + 0.2, hx1, head + 1.8)
    bx0, bx1 = box(u(CAP_SIDE - 0.25), u(CAP_SIDE + 0.45))
    rect(cell, "m3", bx0, head + 0.2, bx1, head + 1.8)


# ------------------------------------------------------------------------------
# Part
# ------------------------------------------------------------------------------

def draw(cell, x0, y0):
    """Varactor part with its axis at x0 and its bottom edge at y0."""
    for sign in (-1, 1):
        box = _side(x0, sign)

        for group in (1, 2):
            _unit(cell, x0, y0, sign, group)

        # outermost tap, so the group 2 feed sits between two taps as group 1 does
        edge = UNIT[2] + PITCH + TAP_INNER
        tx0, tx1 = box(edge, edge + TAP_W)
        _tap(cell, tx0, y0 + RAIL["vss"][1], tx1, y0 + VAR_Y + FINGER_W + 0.63,
             inset=(0, 0.2, 0, 0))

        # top plates joined and taken to the spine
        inner, outer = UNIT[1], UNIT[2]
        top = y0 + CAP_Y + CAP_SIDE - 0.1
        mx0, mx1 = box(inner + CAP_SIDE - 0.5, outer + 0.5)
        rect(cell, "m4", mx0, top - 3.0, mx1, top)
        mx0, mx1 = box(SPINE[0], inner + 0.5)
        rect(cell, "m4", mx0, y0 + LANDING, mx1, top)
        sx0, sx1 = box(*SPINE)
        if sign < 0:
            via(cell, "m4", "m5", sx0, y0 + LANDING, sx1, top)
        else:
            via(cell, "m3", "m5", sx0, y0 + LANDING, sx1, top)

    # Fixed tank MIM on the axis. Its bottom plate rises under the tn spine
    # into the landing that also carries the tn coupling plates.
    bottom, plate = mim(cell, x0 - FIXED_SIDE / 2, y0 + FIXED_Y, FIXED_SIDE, FIXED_SIDE)
    via(cell, "m4", "m5", x0 - SPINE[1], plate[1], x0 - SPINE[0], plate[3])
    rect(cell, "m3", x0 + SPINE[0], bottom[3] - 0.2, x0 + SPINE[1], y0 + LANDING + 0.5)

    # substrate strip under the rails
    strip = HALF_WIDTH - 0.6
    low, high = RAIL["vss"]
    _tap(cell, x0 - strip, y0 + low, x0 + strip, y0 + high)
    via(cell, "m1", "m3", x0 - strip, y0 + low, x0 + strip, y0 + high)

    # rails and spines
    ports = {}
    for net, (low, high) in RAIL.items():
        rect(cell, "m3", x0 - HALF_WIDTH, y0 + low, x0 + HALF_WIDTH, y0 + high)
        ports[net] = [
            ("m3", (x0 - HALF_WIDTH, y0 + low, x0 - HALF_WIDTH + STUB, y0 + high)),
            ("m3", (x0 + HALF_WIDTH - STUB, y0 + low, x0 + HALF_WIDTH, y0 + high)),
        ]
    for net, sign in (("tp", -1), ("tn", 1)):
        sx0, sx1 = _side(x0, sign)(*SPINE)
        rect(cell, "m5", sx0, y0, sx1, y0 + HEIGHT)
        ports[net] = [("m5", (sx0, y0, sx1, y0 + HEIGHT))]

    ports = {net: [(metal, tuple(snap(v) for v in shape)) for metal, shape in shapes]
             for net, shapes in ports.items()}
    return {"width": 2 * HALF_WIDTH, "height": HEIGHT, "ports": ports}
