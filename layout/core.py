# ------------------------------------------------------------------------------
# core.py  VCO tank core: pairs, tail and gate filter
# ------------------------------------------------------------------------------

import gdstk

from devices import cuts, mim, rect, res_segment, snap, tap, via

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

END        = 0.29     # diffusion beyond the outer gate
SD         = 0.33     # gate to gate across a contact column
BAR_GAP    = 0.40     # gate bar to diffusion, so that endcaps clear the bar
BAR_H      = 0.33
TAP_GAP    = 0.585    # tap strip to diffusion
TAP_W      = 0.60

HALF       = 86.0     # half width of the part
HEIGHT     = 193.0
MARGIN     = 1.0      # clearance below the array, toward the varactors
SPINE      = (2.0, 6.0)

CAP        = 31.6     # gate filter and one-shot units
TAIL_CAP   = 35.0
CAP_GAP    = 2.0
CAP_PITCH  = CAP + CAP_GAP
CAP_Y0     = 0.64
PLATE      = 0.14     # met3 bottom plate beyond capm

Y_TAIL     = 142.0    # tail diffusion bottom
TAIL_W     = 30.0
Y_PFET     = 176.0
Y_NFET     = 185.0
PAIR_W     = 6.0
PTAIL      = (14.3, 16.8)   # ptail risers beside the pfet pair

SEGMENT    = 25.0     # resistor segment body
SEG_PITCH  = 0.9


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Row:
    pass


def column(cell, cx, ya, yb, contacts=True):
    rect(cell, "li", cx - 0.085, ya, cx + 0.085, yb)
    rect(cell, "m1", cx - 0.13, ya, cx + 0.13, yb)
    if contacts:
        cuts(cell, "licon", cx - 0.085, ya, cx + 0.085, yb, 0.17, 0.17, 0.08)
        cuts(cell, "mcon", cx - 0.085, ya, cx + 0.085, yb, 0.17, 0.19, 0.06)


def fingers(cell, kind, x, y, wf, l, ways, sd=SD, implant=True):
    """One diffusion of fingers; ways[k] is the side ('up' or 'down') where finger k's poly leaves."""
    nf = len(ways)
    pitch = l + sd
    length = 2 * END + nf * l + (nf - 1) * sd
    rect(cell, "diff", x, y, x + length, y + wf)
    row = Row()
    row.kind = kind
    row.x0, row.y0, row.x1, row.y1 = snap(x), snap(y), snap(x + length), snap(y + wf)
    row.top = (snap(y + wf + BAR_GAP), snap(y + wf + BAR_GAP + BAR_H))
    row.bottom = (snap(y - BAR_GAP - BAR_H), snap(y - BAR_GAP))
    row.stripes = []
    for k in range(nf + 1):
        if k == 0:
            cx = x + 0.145
        elif k == nf:
            cx = x + length - 0.145
        else:
            cx = x + END + k * l + (k - 1) * sd + sd / 2
        row.stripes.append(snap(cx))
        column(cell, snap(cx), y, y + wf)
    row.polys = []
    for k, way in enumerate(ways):
        g0 = snap(x + END + k * pitch)
        if way == "up":
            rect(cell, "poly", g0, y - 0.13, g0 + l, row.top[1])
        else:
            rect(cell, "poly", g0, row.bottom[0], g0 + l, y + wf + 0.13)
        row.polys.append((g0, snap(g0 + l)))
    if implant:
        rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + wf + 0.125)
    return row


def gate_bar(cell, xa, xb, zone):
    """Poly bar with its contacts up to met1."""
    ya, yb = zone
    if xb - xa < 0.47:
        middle = (xa + xb) / 2
        xa, xb = middle - 0.235, middle + 0.235
    rect(cell, "poly", xa, ya, xb, yb)
    cuts(cell, "licon", xa, ya, xb, yb, 0.17, 0.17, 0.08)
    rect(cell, "li", xa, ya, xb, yb)
    cuts(cell, "mcon", xa, ya, xb, yb, 0.17, 0.19, 0.08)
    rect(cell, "m1", xa, ya, xb, yb)
    rect(cell, "npc", xa - 0.1, ya, xb + 0.1, yb)
    return (snap(xa), snap(ya), snap(xb), snap(yb))


def poly_contact(cell, cx, cy):
    """Licon to met1 on a poly pad that encloses it by 0.08."""
    rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    rect(cell, "li", cx - 0.165, cy - 0.165, cx + 0.165, cy + 0.165)
    rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    rect(cell, "m1", cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)
    rect(cell, "npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)


def tie(cell, row, gates, columns, side):
    """A poly pad joining dummy gates to their own source columns through li."""
    zone = row.top if side == "up" else row.bottom
    xs = [row.polys[k][0] for k in gates] + [row.polys[k][1] for k in gates]
    xs += [row.stripes[j] - 0.135 for j in columns] + [row.stripes[j] + 0.135 for j in columns]
    xa, xb = min(xs), max(xs)
    rect(cell, "poly", xa, zone[0], xb, zone[1])
    rect(cell, "npc", xa - 0.1, zone[0], xb + 0.1, zone[1])
    for j in columns:
        cx = row.stripes[j]
        rect(cell, "licon", cx - 0.085, zone[0] + 0.08, cx + 0.085, zone[1] - 0.08)
        if side == "up":
            rect(cell, "li", cx - 0.085, row.y1, cx + 0.085, zone[1])
        else:
            rect(cell, "li", cx - 0.085, zone[0], cx + 0.085, row.y0)


def strap(cell, row, columns, ya, yb, xa=None, xb=None):
    """A met2 bar over the row with via1 on the given columns."""
    xa = row.x0 if xa is None else xa
    xb = row.x1 if xb is None else xb
    rect(cell, "m2", xa, ya, xb, yb)
    for j in columns:
        cx = row.stripes[j]
        cuts(cell, "via1", cx - 0.13, ya, cx + 0.13, yb, 0.15, 0.17, 0.055)


def bar_stub(cell, xa, xb, ya, yb, bar):
    """Met2 from a strap to a met1 gate bar, with via1 on the bar."""
    rect(cell, "m2", xa, min(ya, bar[1]), xb, max(yb, bar[3]))
    cuts(cell, "via1", xa, bar[1], xb, bar[3], 0.15, 0.17, 0.085)


def mirror_x(x0, x1, side):
    return (min(side * x0, side * x1), max(side * x0, side * x1))


# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------

def pair(cell, kind, y, l, groups, reach=0.0):
    """Two devices in one diffusion, drains by group (A: tp, B: tn), a dummy at each end.

    A gates run up to the top bar (tn) and B gates down to the bottom bar (tp).
    The source strap reaches out to x = reach where risers land on it.
    """
    ways = []
    for group in groups:
        ways += ["up", "up"] if group == "A" else ["down", "down"]
    flip = {"up": "down", "down": "up"}
    ways = [flip[ways[0]]] + ways + [flip[ways[-1]]]
    nf = len(ways)
    length = 2 * END + nf * l + (nf - 1) * SD
    row = fingers(cell, kind, -length / 2, y, PAIR_W, l, ways)

    sources = [0, nf] + list(range(1, nf, 2))
    drains = {"A": [], "B": []}
    for g, group in enumerate(groups):
        drains[group].append(2 * g + 2)

    tie(cell, row, [0], [0], ways[0])
    tie(cell, row, [nf - 1], [nf], ways[-1])
    up = [k for k in range(1, nf - 1) if ways[k] == "up"]
    down = [k for k in range(1, nf - 1) if ways[k] == "down"]
    top = gate_bar(cell, row.polys[up[0]][0], row.polys[up[-1]][1], row.top)
    bottom = gate_bar(cell, row.polys[down[0]][0], row.polys[down[-1]][1], row.bottom)

    # taps at both ends
    tap_x = (row.x0 - TAP_GAP - TAP_W, row.x1 + TAP_GAP)
    for tx in tap_x:
        tap(cell, "p" if kind == "n" else "n", tx, row.bottom[0], tx + TAP_W, row.top[1], well=True)
    if kind == "p":
        rect(cell, "nwell", tap_x[0] - 0.5, y - 1.0, tap_x[1] + TAP_W + 0.5, y + PAIR_W + 1.0)

    # straps: tp low, sources middle, tn high
    low = (y + 0.25, y + 1.75)
    middle = (y + 2.25, y + 3.75)
    high = (y + 4.25, y + 5.75)
    strap(cell, row, drains["A"], *low)
    strap(cell, row, drains["B"], *high)
    reach = max(reach, tap_x[1] + TAP_W)
    strap(cell, row, sources, *middle, xa=-reach, xb=reach)
    for tx in tap_x:
        cuts(cell, "via1", tx, middle[0], tx + TAP_W, middle[1], 0.15, 0.17, 0.085)

    # cross-coupling
    for j in drains["B"]:
        cx = row.stripes[j]
        bar_stub(cell, cx - 0.3, cx + 0.3, bottom[1], low[0], bottom)
    for j in drains["A"]:
        cx = row.stripes[j]
        bar_stub(cell, cx - 0.3, cx + 0.3, high[1], top[3], top)

    # tank spines
    via(cell, "m2", "m5", -SPINE[1], low[0], -SPINE[0], low[1])
    via(cell, "m2", "m5", SPINE[0], high[0], SPINE[1], high[1])

    row.middle = middle
    row.tap_x = tap_x
    return row


# ------------------------------------------------------------------------------
# Tail and mirror
# ------------------------------------------------------------------------------

def tail(cell):
    """Eleven tail fingers on each side of the mirror, in three islands with end dummies."""
    y = Y_TAIL
    l = 0.5
    island = 2 * END + 13 * l + 12 * SD
    centre = 2 * END + 3 * l + 2 * SD
    x_left = -centre / 2 - 1.0 - island
    left = fingers(cell, "p", x_left, y, TAIL_W, l, ["up"] + ["down"] * 11 + ["up"])
    middle = fingers(cell, "p", -centre / 2, y, TAIL_W, l, ["up"] * 3)
    right = fingers(cell, "p", centre / 2 + 1.0, y, TAIL_W, l, ["up"] + ["down"] * 11 + ["up"])

    # dummies and the mirror gate
    tie(cell, left, [0], [0], "up")
    tie(cell, left, [12], [13], "up")
    tie(cell, right, [0], [0], "up")
    tie(cell, right, [12], [13], "up")
    tie(cell, middle, [0], [0], "up")
    tie(cell, middle, [1, 2], [2, 3], "up")
    rect(cell, "npc", middle.polys[0][0] - 0.2, middle.top[0], middle.polys[2][1] + 0.2, middle.top[1])

    # tail gate bar, joined under the mirror
    bars = [gate_bar(cell, r.polys[1][0], r.polys[11][1], r.bottom) for r in (left, right)]
    rect(cell, "li", bars[0][0], bars[0][1], bars[1][2], bars[0][3])
    rect(cell, "m1", -23.0, bars[0][1], 23.0, bars[0][3])

    # taps and well
    tap_x = (left.x0 - 0.5 - TAP_W, right.x1 + 0.5)
    for tx in tap_x:
        tap(cell, "n", tx, y, tx + TAP_W, y + TAIL_W, well=True)
    rect(cell, "nwell", -15.0, y - 1.0, 15.0, y + TAIL_W + 1.0)

    # straps
    vdd_left = [0] + list(range(1, 13, 2))
    ptail_left = list(range(2, 13, 2)) + [13]
    vdd_right = list(range(2, 13, 2)) + [13]
    ptail_right = [0] + list(range(1, 13, 2))
    supply = (y + 0.5, y + 3.5)
    ptail = (y + 26.5, y + 29.5)
    rect(cell, "m2", -28.0, supply[0], 28.0, supply[1])
    strap(cell, left, vdd_left, *supply)
    strap(cell, right, vdd_right, *supply)
    strap(cell, middle, [0, 1], *supply)
    for tx in tap_x:
        cuts(cell, "via1", tx, supply[0], tx + TAP_W, supply[1], 0.15, 0.17, 0.085)
    strap(cell, left, ptail_left, *ptail)
    strap(cell, right, ptail_right, *ptail)
    rect(cell, "m2", -PTAIL[1], ptail[0], PTAIL[1], ptail[1])

    return middle, bars[0]


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

def capacitors(cell):
    """Gate filter units in two columns each side, tail and one-shot units on the axis."""
    rows = [CAP_Y0 + r * CAP_PITCH for r in range(4)]
    inner = TAIL_CAP / 2 + CAP_GAP
    columns = [inner, inner + CAP_PITCH]
    for side in (-1, 1):
        for r, yr in enumerate(rows):
            for cx in columns:
                xa = cx if side > 0 else -cx - CAP
                mim(cell, xa, yr, CAP, CAP, pitch=0.8)
        # vdd bottom plate, out to the boundary
        xa, xb = mirror_x(inner - PLATE, HALF, side)
        rect(cell, "m3", xa, rows[0] - PLATE, xb, rows[3] + CAP + PLATE)
        # tailgate top plates
        for r, yr in enumerate(rows):
            xa, xb = mirror_x(columns[0] + CAP - 0.2, columns[1] + 0.2, side)
            rect(cell, "m4", xa, yr + 10.0, xb, yr + CAP - 10.0)
            if r < 3:
                for cx in columns:
                    xa, xb = mirror_x(cx + 10.0, cx + CAP - 10.0, side)
                    rect(cell, "m4", xa, yr + CAP - 0.2, xb, rows[r + 1] + 0.2)

    # tail unit and one-shot units, vss bottom plate
    for yr in rows[:3]:
        mim(cell, -CAP / 2, yr, CAP, CAP, pitch=0.8)
    mim(cell, -TAIL_CAP / 2, rows[3], TAIL_CAP, TAIL_CAP, pitch=0.8)
    rect(cell, "m3", -TAIL_CAP / 2 - PLATE, rows[0] - PLATE, TAIL_CAP / 2 + PLATE, rows[3] + TAIL_CAP + PLATE)
    for r in range(2):
        rect(cell, "m4", -1.2, rows[r] + CAP - 0.2, 1.2, rows[r + 1] + 0.2)

    return rows


# ------------------------------------------------------------------------------
# Filter resistors
# ------------------------------------------------------------------------------

def resistor(cell, x, pitch, count):
    """Series segments from x by pitch; both ends at the bottom. Returns the end pads' x."""
    y = Y_TAIL + 3.0
    xs = [snap(x + k * pitch) for k in range(count)]
    for k, xk in enumerate(xs):
        res_segment(cell, xk, y, SEGMENT)
    for k in range(count - 1):
        xa, xb = sorted((xs[k], xs[k + 1]))
        if k % 2 == 0:
            rect(cell, "li", xa, y + SEGMENT, xb + 0.35, y + SEGMENT + 2.0)
        else:
            rect(cell, "li", xa, y - 2.0, xb + 0.35, y)
    return xs[0], xs[-1]


# ------------------------------------------------------------------------------
# Part
# ------------------------------------------------------------------------------

def draw(cell, x0, y0):
    c = gdstk.Cell("core_local")
    yt = Y_TAIL

    # tank spines
    for side in (-1, 1):
        xa, xb = mirror_x(SPINE[0], SPINE[1], side)
        rect(c, "m5", xa, -MARGIN, xb, HEIGHT)

    # ------------------------------------------------------------ pairs
    nmos = pair(c, "n", Y_NFET, 0.3, "ABBAABBAABBA")
    pmos = pair(c, "p", Y_PFET, 0.15, "ABBA" * 6, reach=PTAIL[1])
    vss_bus = nmos.middle
    rect(c, "m3", -HALF, vss_bus[0], HALF, vss_bus[1])
    cuts(c, "via2", nmos.tap_x[0], vss_bus[0], nmos.tap_x[1] + TAP_W, vss_bus[1], 0.2, 0.2, 0.085)

    # ------------------------------------------------------------ capacitors
    rows = capacitors(c)
    top_gate = rows[3] + CAP
    top_tail = rows[3] + TAIL_CAP

    # ------------------------------------------------------------ tail
    mirror, tail_bar = tail(c)
    ptail = (yt + 26.5, yt + 29.5)
    for side in (-1, 1):
        xa, xb = mirror_x(*PTAIL, side)
        rect(c, "m3", xa, ptail[0], xb, pmos.middle[1])
        cuts(c, "via2", xa, pmos.middle[0], xb, pmos.middle[1], 0.2, 0.2, 0.085)
        via(c, "m2", "m4", xa, ptail[0], xb, ptail[1])
        xa, xb = mirror_x(12.3, PTAIL[1], side)
        rect(c, "m4", xa, top_tail - 0.2, xb, ptail[1])

    # vss neck from the axis units to the nfet sources
    rect(c, "m3", -1.0, top_tail, 1.0, vss_bus[1])

    # tailgate from the bar to both capacitor blocks
    for side in (-1, 1):
        xa, xb = mirror_x(20.0, 23.0, side)
        via(c, "m1", "m4", xa, yt - 1.8, xb, yt - 0.4)
        rect(c, "m4", xa, top_gate - 0.3, xb, yt - 0.4)
        # vdd from the tail sources down to the plate
        xa, xb = mirror_x(25.0, 28.0, side)
        rect(c, "m3", xa, top_gate, xb, yt + 3.5)
        cuts(c, "via2", xa, yt + 0.5, xb, yt + 3.5, 0.2, 0.2, 0.085)

    # ------------------------------------------------------------ resistors
    gate_ends = resistor(c, -84.0, SEG_PITCH, 40)       # ibias end, tailgate end
    shot_ends = resistor(c, 83.65, -SEG_PITCH, 20)      # en end, shot end
    pad_y = (yt - 0.9, yt + 1.0)
    for xe in gate_ends + shot_ends:
        rect(c, "m1", xe - 0.15, pad_y[0], xe + 0.5, pad_y[1])
    # tailgate end onto the bar line
    rect(c, "m1", gate_ends[1] - 0.15, tail_bar[1], -23.0, tail_bar[3])
    rect(c, "m1", gate_ends[1] - 0.15, tail_bar[1], gate_ends[1] + 0.5, pad_y[1])
    # ibias end up to the track, and the port
    ibias = (yt + 14.0, yt + 15.0)
    xe = gate_ends[0]
    via(c, "m1", "m2", xe - 0.15, pad_y[0], xe + 0.5, pad_y[1])
    rect(c, "m2", xe - 0.15, pad_y[0], xe + 0.5, ibias[1])
    rect(c, "m2", -HALF, ibias[0], 37.5, ibias[1])
    rect(c, "m3", -HALF, ibias[0] - 0.5, -84.6, ibias[1] + 0.5)
    cuts(c, "via2", -HALF, ibias[0], -84.6, ibias[1], 0.2, 0.2, 0.085)
    cuts(c, "via1", mirror.stripes[2] - 0.13, ibias[0], mirror.stripes[2] + 0.13, ibias[1], 0.15, 0.17, 0.055)
    cuts(c, "via1", mirror.stripes[3] - 0.13, ibias[0], mirror.stripes[3] + 0.13, ibias[1], 0.15, 0.17, 0.055)

    # ------------------------------------------------------------ one-shot line
    shot = (yt - 3.8, yt - 3.2)
    rect(c, "m4", 15.0, rows[2] + 10.0, 19.0, rows[2] + 12.0)
    rect(c, "m4", 18.0, rows[2] + 10.0, 19.0, yt - 3.0)
    via(c, "m2", "m4", 18.0, yt - 4.0, 19.0, yt - 3.0)
    rect(c, "m2", 18.0, shot[0], shot_ends[1] + 0.5, shot[1])
    xe = shot_ends[1]
    via(c, "m1", "m2", xe - 0.15, pad_y[0], xe + 0.5, pad_y[1])
    rect(c, "m2", xe - 0.15, shot[0], xe + 0.5, pad_y[1])

    # ------------------------------------------------------------ right block
    fast = (yt + 7.4, yt + 8.0)
    fastb = (yt + 20.0, yt + 20.6)
    n_y, p_y = yt + 10.3, yt + 11.75
    gap = (yt + 11.07, yt + 11.40)
    x_inv = (33.0, 34.6)
    x_dis = 36.6
    rect(c, "nwell", 31.0, yt + 11.2, 39.0, yt + 17.3)
    tap(c, "p", 29.0, yt + 9.4, 38.5, yt + 9.9)
    tap(c, "n", 31.5, yt + 16.3, 38.5, yt + 16.8, well=True)
    rect(c, "m1", 25.0, yt + 16.3, 31.5, yt + 16.8)
    via(c, "m1", "m3", 25.0, yt + 16.0, 28.0, yt + 17.0)
    rect(c, "m3", 25.0, yt + 3.5, 28.0, yt + 17.0)
    via(c, "m1", "m3", 29.0, yt + 9.2, 30.0, yt + 10.1)
    rect(c, "m3", 29.0, yt + 9.2, 30.0, vss_bus[1])
    for k, xi in enumerate(x_inv):
        n = fingers(c, "n", xi, n_y, 0.42, 0.15, ["up"])
        p = fingers(c, "p", xi, p_y, 0.84, 0.15, ["up"])
        rect(c, "poly", xi + 0.29, n_y - 0.13, xi + 0.44, p_y + 0.84 + 0.13)
        rect(c, "poly", xi - 0.5, gap[0], xi + 0.44, gap[1])
        poly_contact(c, xi - 0.25, (gap[0] + gap[1]) / 2)
        # sources to the rails, drains joined through the gap
        rect(c, "m1", n.stripes[0] - 0.13, yt + 9.9, n.stripes[0] + 0.13, n_y)
        rect(c, "m1", p.stripes[0] - 0.13, p_y + 0.84, p.stripes[0] + 0.13, yt + 16.3)
        column(c, n.stripes[1], n_y, p_y + 0.84, contacts=False)
        drain = n.stripes[1]
        via(c, "m1", "m3", drain - 0.13, p_y, drain + 0.3, p_y + 0.84)
        if k == 0:
            # shot in, fast out
            rect(c, "m1", xi - 1.1, gap[0] - 0.15, xi - 0.1, gap[1] + 0.15)
            via(c, "m1", "m3", xi - 1.1, gap[0] - 0.15, xi - 0.5, gap[1] + 0.15)
            rect(c, "m3", xi - 1.1, shot[0], xi - 0.5, gap[1] + 0.15)
            via(c, "m2", "m3", xi - 1.1, shot[0], xi - 0.5, shot[1])
            rect(c, "m3", drain - 0.13, fast[0], drain + 0.3, p_y + 0.84)
            via(c, "m2", "m3", drain - 0.13, fast[0], drain + 0.3, fast[1])
            rect(c, "m2", -33.3, fast[0], drain + 0.3, fast[1])
            rect(c, "m1", drain, gap[0] + 0.02, x_inv[1] - 0.1, gap[1] - 0.02)
        else:
            rect(c, "m3", drain - 0.13, p_y, drain + 0.3, fastb[1])
            via(c, "m2", "m3", drain - 0.13, fastb[0], drain + 0.3, fastb[1])
            rect(c, "m2", -33.3, fastb[0], drain + 0.3, fastb[1])

    # disable, gate from en
    dis = fingers(c, "p", x_dis, p_y, 4.0, 0.15, ["down"])
    zone = dis.bottom
    rect(c, "poly", x_dis + 0.29, zone[0], x_dis + 1.6, zone[1])
    poly_contact(c, x_dis + 1.3, (zone[0] + zone[1]) / 2)
    rect(c, "m1", x_dis + 1.0, yt + 10.4, x_dis + 1.6, zone[1] - 0.02)
    via(c, "m1", "m3", x_dis + 1.0, yt + 10.4, x_dis + 1.6, yt + 11.0)
    rect(c, "m1", dis.stripes[0] - 0.13, p_y + 4.0, dis.stripes[0] + 0.13, yt + 16.3)
    cuts(c, "via1", dis.stripes[1] - 0.13, ibias[0], dis.stripes[1] + 0.13, ibias[1], 0.15, 0.17, 0.055)
    en = (yt + 10.4, yt + 11.0)
    rect(c, "m3", x_dis + 1.0, en[0], 85.7, en[1])
    xe = shot_ends[0]
    via(c, "m1", "m3", xe - 0.25, pad_y[0], xe + 0.6, pad_y[1])
    rect(c, "m3", xe - 0.25, pad_y[0], HALF, pad_y[1])
    rect(c, "m3", 84.7, pad_y[0], 85.7, en[1])

    # ------------------------------------------------------------ left block
    x_tg = -34.0
    tg_n = fingers(c, "n", x_tg, yt + 9.0, 2.0, 0.15, ["down"])
    tg_p = fingers(c, "p", x_tg, yt + 12.0, 4.0, 0.15, ["up"])
    rect(c, "nwell", x_tg - 1.7, yt + 11.5, x_tg + 1.8, yt + 17.2)
    for j in range(2):
        column(c, tg_n.stripes[j], yt + 11.0, yt + 12.0, contacts=False)
    rect(c, "poly", x_tg + 0.29, tg_n.bottom[0], x_tg + 1.3, tg_n.bottom[1])
    poly_contact(c, x_tg + 1.0, (tg_n.bottom[0] + tg_n.bottom[1]) / 2)
    rect(c, "m1", x_tg + 0.8, fast[0], x_tg + 1.2, tg_n.bottom[1] - 0.02)
    cuts(c, "via1", x_tg + 0.8, fast[0], x_tg + 1.2, fast[1], 0.15, 0.17, 0.085)
    rect(c, "poly", x_tg + 0.29, tg_p.top[0], x_tg + 1.3, tg_p.top[1])
    poly_contact(c, x_tg + 1.0, (tg_p.top[0] + tg_p.top[1]) / 2)
    rect(c, "m1", x_tg + 0.8, tg_p.top[0] + 0.02, x_tg + 1.2, fastb[1])
    cuts(c, "via1", x_tg + 0.8, fastb[0], x_tg + 1.2, fastb[1], 0.15, 0.17, 0.085)
    # tailgate side down to the bar line, ibias side on the track
    rect(c, "m1", tg_n.stripes[0] - 0.13, tail_bar[1], tg_n.stripes[0] + 0.13, yt + 9.0)
    cuts(c, "via1", tg_n.stripes[1] - 0.13, ibias[0], tg_n.stripes[1] + 0.13, ibias[1], 0.15, 0.17, 0.055)
    # bodies
    tap(c, "p", x_tg - 1.2, yt + 8.5, x_tg - 0.6, yt + 11.0)
    tap(c, "n", x_tg - 1.2, yt + 12.0, x_tg - 0.6, yt + 16.0, well=True)
    rect(c, "m1", -36.5, yt + 9.0, x_tg - 0.6, yt + 10.0)
    via(c, "m1", "m3", -36.5, yt + 9.0, -35.5, yt + 10.0)
    rect(c, "m3", -36.5, yt + 9.0, -35.5, vss_bus[1])
    rect(c, "m1", -40.0, yt + 12.0, x_tg - 0.6, yt + 13.0)
    via(c, "m1", "m3", -40.0, yt + 12.0, -37.5, yt + 13.0)
    rect(c, "m3", -40.0, top_gate, -37.5, yt + 13.0)

    # ------------------------------------------------------------ place
    for polygon in c.polygons:
        cell.add(polygon.copy().translate(x0, y0 + MARGIN))

    def at(xa, ya, xb, yb):
        return (snap(x0 + xa), snap(y0 + MARGIN + ya), snap(x0 + xb), snap(y0 + MARGIN + yb))

    ports = {
        "tp": [("m5", at(-SPINE[1], -MARGIN, -SPINE[0], HEIGHT))],
        "tn": [("m5", at(SPINE[0], -MARGIN, SPINE[1], HEIGHT))],
        "vss": [("m3", at(-HALF, vss_bus[0], -HALF + 1.0, vss_bus[1])),
                ("m3", at(HALF - 1.0, vss_bus[0], HALF, vss_bus[1]))],
        "vdd": [("m3", at(-HALF, rows[0] - PLATE, -HALF + 1.0, top_gate + PLATE)),
                ("m3", at(HALF - 1.0, rows[0] - PLATE, HALF, top_gate + PLATE))],
        "ibias": [("m3", at(-HALF, ibias[0] - 0.5, -HALF + 1.0, ibias[1] + 0.5))],
        "en": [("m3", at(HALF - 1.0, pad_y[0], HALF, pad_y[1]))],
    }
    return {"width": 2 * HALF, "height": HEIGHT + MARGIN, "ports": ports}
