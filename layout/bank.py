# ------------------------------------------------------------------------------
# bank.py  Switched-capacitor bank of the VCO tank
# ------------------------------------------------------------------------------

import gdstk

from devices import cuts, mim, mos, rect, res_segment, tap, via

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

HALF_WIDTH = 41.0
HEIGHT     = 253.5
SPINE      = (2.0, 6.0)              # |x| of the tp and tn spines

# Unit column
ROWS       = 31
PITCH      = 5.0
COLUMN_Y   = 93.0                    # capm bottom of the lowest unit
UNIT       = 3.45
UNIT_X     = 2.275                   # inner capm edge, bit 4 units
ODD_X      = 6.45                    # inner capm edge, other units
NODE_X     = (1.35, 2.05)            # |x| of the via stack at the switch
SWITCH_W   = 4.0
TAP_X      = (0.7, 1.11)             # |x| of the column ptap strips
TRIM       = 3.7                     # bit 4 node trim MIM side
TRIM_X     = -2.45                   # its inner capm edge, 1.34 um clear of the vss stack
GATE_BUS_X = (-1.0, -0.5, 0.0, 0.5, 1.0)   # bit 0 .. 4
GATE_BAR_X = 2.05                    # |x| of the met1 gate bar ends

# Switch-node routing
# Bit 4 takes the even rows under the spine and the other bits the odd rows
# beside it, so that no plate faces a plate of another bit. Bus 4 runs under
# its own plates. The other buses stand on their bias groups, neighbours on
# different metals and buses on one metal 9.1 um apart, beyond the 8 um
# coupling halo of the extraction. The gate bars reach out to GATE_BAR_X to
# screen each outer unit's met1 from the bit 4 node stacks above and below.
SW_BUS_W     = 0.14
SW_BUS_METAL = ("m2", "m1", "m2", "m1", "m2")   # bit 0 .. 4
BUS4_X       = -2.6
FINGER_W     = 0.3                   # met3 from a plate out to its bus
PATH_W       = 0.14                  # met1 from a plate stack to its switch

# Switch-node bias and bit filter resistors
SEGMENT    = 0.8                     # resistor pitch
BIAS_X     = 6.8                     # |x| of the inner edge of group 4
BIAS_DX    = 4.55
BIAS_Y     = 76.6
BIAS_SEG   = (10.4,) * 5             # 52 um
FILTER_Y   = 76.6
FILTER_L   = 10.0
SLICE_X    = (-3.2, -1.6, 0.0, 1.6, 3.2)  # inverter of bit 0 .. 4
FILTER_DX  = -0.55                   # filter resistor and gate line beside the slice

# Track levels
GATE_LEVEL = (90.9, 90.0, 89.1, 90.0, 90.9)
BBAR_LEVEL = 74.0                    # bit 4, then 0.6 lower per bit outward
BIT_LEVEL  = 71.4                    # bit 0, then 1.3 higher per bit
VSS_LINE   = (92.0, 92.4)
VDD_LINE   = (0.3, 1.5)

# Capacitors as capm boxes on the left, mirrored to the right
LEVEL_CAP  = (-40.0, 2.9, -8.4, 34.5)
FILTER_CAP = {0: (-40.0, 53.5, -24.0, 69.5), 1: (-22.5, 53.5, -6.5, 69.5),
              2: (-40.0, 36.0, -24.0, 52.0)}    # bits 4 and 3 mirror 0 and 1
VSS_PLATE  = (-41.0, 2.76, -6.36, 69.64)

# Inverters
INV_Y      = 62.0                    # nfet diffusion bottom

# Ladder segments as (body length, body bottom), left to right for 190, 184 and 21 um
LADDER_X   = -4.175
LADDER     = [(38.0, 3.6)] * 5 + [(36.8, 4.2)] * 5 + [(21.0, 4.2)]


def bit_of_row(row):
    """Bit 4 in the even rows; bits 0 to 3 in the odd rows from the bottom.

    Each small bit's switch-node bus carries a fixed wire load, which weighs
    the more the fewer units share it. Bits 0 to 2 therefore sit in the
    lowest odd rows, next to their bias resistors, to keep their buses
    short, and bit 3 takes the odd rows above them.
    """
    if row % 2 == 0:
        return 4
    odd = row // 2
    if odd == 0:
        return 0
    if odd < 3:
        return 1
    if odd < 7:
        return 2
    return 3


def bias_x(bit, segment):
    return -(BIAS_X + 0.35) - BIAS_DX * (4 - bit) - SEGMENT * segment


def head_x(bit):
    return bias_x(bit, 0) + 0.175


def sw_bus_x(bit):
    return BUS4_X if bit == 4 else head_x(bit)


def bbar_level(bit):
    return BBAR_LEVEL - 0.6 * (4 - bit)


def filter_x(bit):
    return SLICE_X[bit] + FILTER_DX


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def widen_gate(cell, gate, center, left, right):
    """Give a one-finger gate bar room for its contact and a met1 reach."""
    by0, by1 = gate[1], gate[3]
    rect(cell, "poly", center - 0.3, by0, center + 0.3, by1)
    rect(cell, "li", center - 0.3, by0, center + 0.3, by1)
    rect(cell, "npc", center - 0.4, by0, center + 0.4, by1)
    rect(cell, "m1", left, by0, right, by1)


def via1(cell, x0, y0, x1, y1):
    cuts(cell, "via1", x0, y0, x1, y1, 0.15, 0.17, 0.055)


def serpentine(cell, xs, lengths, bottoms, first):
    """Straight segments in series, joined alternately at the ends by met1.

    first: "top" or "bottom", the end of the first segment left free.
    Returns the met1 heads of the two free ends.
    """
    heads = [res_segment(cell, x, y, length)
             for x, length, y in zip(xs, lengths, bottoms)]
    end = 1 if first == "top" else 0
    for k in range(len(xs) - 1):
        end = 1 - end
        a, b = heads[k][end], heads[k + 1][end]
        rect(cell, "m1", min(a[0], b[0]), max(a[1], b[1]), max(a[2], b[2]),
             min(a[3], b[3]))
    last = 1 - end
    top = max(y + length for length, y in zip(lengths, bottoms)) + 2.175
    bottom = min(bottoms) - 2.175
    rect(cell, "npc", min(xs) - 0.095, bottom, max(xs) + 0.445, top)
    first_end = 1 if first == "top" else 0
    return heads[0][first_end], heads[-1][last]


# ------------------------------------------------------------------------------
# Unit column
# ------------------------------------------------------------------------------

def column(half, full):
    top_row = COLUMN_Y + PITCH * (ROWS - 1)
    strip_x = -UNIT_X - UNIT + 0.1
    bus_span = {}
    for row in range(ROWS):
        bit = bit_of_row(row)
        y = COLUMN_Y + PITCH * row
        ya, yb = y + 1.225, y + 2.225
        yf = y + 1.725
        xb = sw_bus_x(bit)

        if bit == 4:
            # mim, tab down onto the bus and node stack at the switch
            mim(half, -UNIT_X - UNIT, y, UNIT, UNIT)
            yt = y + UNIT + 0.05
            cuts(half, "via2", xb - 0.2, yt, xb + 0.2, yt + 0.4, 0.2, 0.2, 0.085)
            rect(half, "m3", xb - 0.2, y + UNIT, xb + 0.2, yt + 0.4)
            rect(half, "m2", xb - 0.2, yt, xb + 0.2, yt + 0.4)
            span = (yt, yt + 0.4)
            rect(half, "m3", -UNIT_X, yf - 0.2, -NODE_X[0], yf + 0.2)
            via(half, "m1", "m3", -NODE_X[1], yf - 0.2, -NODE_X[0], yf + 0.2)
            rect(half, "m1", -NODE_X[1], yf - PATH_W / 2, -0.22, yf + PATH_W / 2)
        else:
            # mim, finger out to the bus and top plate onto the tp strip
            mim(half, -ODD_X - UNIT, y, UNIT, UNIT)
            rect(half, "m3", xb, yf - FINGER_W / 2, -ODD_X - UNIT, yf + FINGER_W / 2)
            cuts(half, "via2", xb - 0.2, ya, xb + 0.2, yb, 0.2, 0.2, 0.085)
            rect(half, "m3", xb - 0.2, ya, xb + 0.2, yb)
            rect(half, "m2", xb - 0.2, ya, xb + 0.2, yb)
            if SW_BUS_METAL[bit] == "m1":
                via1(half, xb - 0.2, ya, xb + 0.2, yb)
                rect(half, "m1", xb - 0.2, ya, xb + 0.2, yb)
            span = (ya, yb)
            rect(half, "m4", -ODD_X - 0.1, y + 0.1, strip_x + 0.1, y + UNIT - 0.1)

            # node stack beside the plate, met1 across the bit 4 column
            xs = -ODD_X + 0.09
            via(half, "m1", "m3", xs, yf - 0.2, xs + 0.4, yf + 0.2)
            rect(half, "m1", xs, yf - PATH_W / 2, -0.22, yf + PATH_W / 2)
        low, high = bus_span.get(bit, span)
        bus_span[bit] = (min(low, span[0]), max(high, span[1]))

        # switch
        switch = mos(full, "n", -0.365, y - 0.275, SWITCH_W, 0.15, 1, gate="top")
        widen_gate(full, switch.gate, 0.0, -GATE_BAR_X, GATE_BAR_X)
        xg = GATE_BUS_X[bit]
        via1(full, xg - 0.13, switch.gate[1], xg + 0.13, switch.gate[3])

        # tp landing above the unit, under the spine
        yv = y + UNIT + 0.375
        for x in (-5.2, -3.6):
            rect(half, "via4", x, yv, x + 0.8, yv + 0.8)

    # tp plate strip, spine
    rect(half, "m4", strip_x, COLUMN_Y + 0.1, -UNIT_X - 0.1, top_row + UNIT + 1.365)
    rect(half, "m5", -SPINE[1], 0.0, -SPINE[0], HEIGHT)

    # ptap strips, joined to vss below the column
    y0, y1 = VSS_LINE[0], top_row + SWITCH_W
    rect(half, "tap", -TAP_X[1], y0, -TAP_X[0], y1)
    cuts(half, "licon", -TAP_X[1], y0, -TAP_X[0], y1, 0.17, 0.17, 0.06)
    rect(half, "li", -TAP_X[1], y0, -TAP_X[0], y1)
    rect(half, "psdm", -TAP_X[1] - 0.125, y0 - 0.125, -TAP_X[0] + 0.125, y1 + 0.125)
    cuts(half, "mcon", -TAP_X[1], VSS_LINE[0], -TAP_X[0], VSS_LINE[1], 0.17, 0.19, 0.06)
    rect(half, "m1", -5.75, VSS_LINE[0], 0.0, VSS_LINE[1])

    # gate buses
    for bit, xg in enumerate(GATE_BUS_X):
        rect(full, "m2", xg - 0.13, GATE_LEVEL[bit] - 0.13, xg + 0.13,
             top_row + SWITCH_W + 0.4)

    # bit 4 node trim above the top row, its top plate on a local vss tap
    yc = top_row + UNIT + 2.2
    mim(half, TRIM_X - TRIM, yc, TRIM, TRIM)
    rect(half, "m3", TRIM_X - TRIM - 0.14, yc - 0.64, TRIM_X + 0.14, yc)
    ya, yb = yc - 0.55, yc - 0.35
    cuts(half, "via2", BUS4_X - 0.2, ya, BUS4_X + 0.2, yb, 0.2, 0.2, 0.085)
    rect(half, "m2", BUS4_X - 0.2, ya - 0.085, BUS4_X + 0.2, yb + 0.085)
    low, high = bus_span[4]
    bus_span[4] = (low, yb)
    ys = yc + 1.0
    tap(half, "p", -TAP_X[1], ys, -TAP_X[0], ys + 1.7)
    via(half, "m1", "m4", -TAP_X[1], ys, -TAP_X[0], ys + 1.7)
    rect(half, "m4", TRIM_X - 0.2, ys, -TAP_X[0], ys + 1.7)

    # bus 4, led out beside its lowest plate past the gate line staircases
    low, high = bus_span[4]
    rect(half, "m2", BUS4_X - SW_BUS_W / 2, low, BUS4_X + SW_BUS_W / 2, high)
    ya, yb = COLUMN_Y + 1.525, COLUMN_Y + 1.925
    xd = head_x(4)
    rect(half, "m3", xd - 0.2, ya, -UNIT_X - UNIT, yb)
    via(half, "m2", "m3", xd - 0.2, ya, xd + 0.2, yb)
    bus_span[4] = (ya, yb)

    # switch-node buses down onto the tops of their bias groups
    head_top = BIAS_Y + BIAS_SEG[0] + 2.05
    for bit in range(5):
        xr, metal = bias_x(bit, 0), SW_BUS_METAL[bit]
        rect(half, metal, head_x(bit) - SW_BUS_W / 2, head_top - 0.5,
             head_x(bit) + SW_BUS_W / 2, bus_span[bit][1])
        if metal == "m2":
            via(half, "m1", "m2", xr, head_top - 0.5, xr + 0.35, head_top)


# ------------------------------------------------------------------------------
# Switch-node bias
# ------------------------------------------------------------------------------

def bias(half):
    x0, x1 = bias_x(0, 4), bias_x(4, 0) + 0.35
    top = BIAS_Y + BIAS_SEG[0]
    rect(half, "rpm", x0 - 0.46, BIAS_Y - 2.28, x1 + 0.46, top + 2.28)
    for bit in range(5):
        xs = [bias_x(bit, k) for k in range(5)]
        _, exit_head = serpentine(half, xs, BIAS_SEG, [BIAS_Y] * 5, "top")

        # bbar track, mirrored into one line across the axis
        level = bbar_level(bit)
        x = xs[-1]
        rect(half, "m1", x + 0.05, level - 0.15, x + 0.30, exit_head[3])
        rect(half, "m1", x + 0.05, level - 0.15, 0.0, level + 0.15)


# ------------------------------------------------------------------------------
# Bit filters, inverters and their routing
# ------------------------------------------------------------------------------

def filters(full):
    head_top = FILTER_Y + FILTER_L + 2.05
    x0, x1 = filter_x(0) - 0.175, filter_x(4) + 0.175
    rect(full, "rpm", x0 - 0.46, FILTER_Y - 2.28, x1 + 0.46, FILTER_Y + FILTER_L + 2.28)
    rect(full, "npc", x0 - 0.095, FILTER_Y - 2.175, x1 + 0.095,
         FILTER_Y + FILTER_L + 2.175)
    for bit in range(5):
        xr = filter_x(bit)
        x = xr - 0.175
        res_segment(full, x, FILTER_Y, FILTER_L)

        # gate bus staircase onto the top head
        xg, level = GATE_BUS_X[bit], GATE_LEVEL[bit]
        rect(full, "m2", min(xr - 0.3, xg - 0.13), level - 0.3, max(xr + 0.3, xg + 0.13),
             level + 0.3)
        rect(full, "m2", xr - 0.13, head_top - 0.5, xr + 0.13, level + 0.13)
        via(full, "m1", "m2", x, head_top - 0.5, x + 0.35, head_top)
        via(full, "m2", "m4", xr - 0.3, level - 0.3, xr + 0.3, level + 0.3)

        # bit line: port track, lower head and inverter gate
        y = BIT_LEVEL + 1.3 * bit
        rect(full, "m3", -HALF_WIDTH, y - 0.5, xr + 0.2, y + 0.5)
        via(full, "m2", "m3", xr - 0.2, y - 0.2, xr + 0.2, y + 0.2)
        via(full, "m1", "m2", x, FILTER_Y - 2.0, x + 0.35, FILTER_Y - 1.5)
        top = max(y + 0.2, FILTER_Y - 1.5)
        rect(full, "m2", xr - 0.13, INV_Y + 1.3, xr + 0.13, top)


def filter_routes(full):
    """Met4 from the filter stacks to the filter capacitor top plates."""
    cap_top = 69.0
    # bit 0 and 1 left, 3 and 4 right
    for bit, xd in ((0, -25.0), (1, -8.0), (3, 8.0), (4, 25.0)):
        xr, level = filter_x(bit), GATE_LEVEL[bit]
        rect(full, "m4", min(xr, xd) - 0.3, level - 0.2, max(xr, xd) + 0.3, level + 0.2)
        rect(full, "m4", xd - 0.3, cap_top, xd + 0.3, level + 0.2)
    # bit 2 down the axis, so that both spines see it alike, to the lower left capacitor
    xr, level = filter_x(2), GATE_LEVEL[2]
    rect(full, "m4", xr - 0.3, level - 0.3, 0.2, level + 0.3)
    rect(full, "m4", -0.2, 43.6, 0.2, level + 0.3)
    rect(full, "m4", -24.5, 43.6, 0.2, 44.0)


def inverters(full):
    yn = INV_Y
    yp = yn + 1.93
    for bit, xc in enumerate(SLICE_X):
        n = mos(full, "n", xc - 0.365, yn, 1.0, 0.15, 1, gate="top")
        p = mos(full, "p", xc - 0.365, yp, 2.0, 0.15, 1, gate="bottom")
        widen_gate(full, n.gate, xc, xc - 0.72, xc + 0.3)
        xr = filter_x(bit)
        via1(full, xr - 0.13, n.gate[1], xr + 0.13, n.gate[3])

        # li past the end contacts of the short fingers
        s, d = n.stripes
        for cx in (s, d):
            rect(full, "li", cx - 0.085, yn - 0.03, cx + 0.085, yn + 1.03)
            rect(full, "li", cx - 0.085, yp - 0.03, cx + 0.085, yp + 2.03)

        # sources to bank_on below and bank_off above
        rect(full, "m1", s - 0.13, yn - 0.6, s + 0.13, yn)
        rect(full, "m1", s - 0.13, yp + 2.0, s + 0.13, yp + 2.81)

        # drains to the bbar track
        level = bbar_level(bit)
        via1(full, d - 0.13, yn, d + 0.13, yn + 1.0)
        via1(full, d - 0.13, yp, d + 0.13, yp + 2.0)
        rect(full, "m2", d - 0.13, yn, d + 0.13, level + 0.3)
        via1(full, d - 0.13, level - 0.15, d + 0.13, level + 0.15)

    # bank_on line, ptap, ntap and well
    rect(full, "m1", -3.7, yn - 0.6, 5.0, yn - 0.3)
    via(full, "m1", "m2", 4.6, yn - 0.6, 5.0, yn - 0.3)
    tap(full, "p", -5.75, yn - 1.3, 5.75, yn - 0.89)
    tap(full, "n", -3.9, yp + 2.4, 3.9, yp + 2.81, well=True)
    rect(full, "m1", -5.0, yp + 2.4, -3.9, yp + 2.81)
    via(full, "m1", "m2", -5.0, yp + 2.4, -4.6, yp + 2.81)
    rect(full, "nwell", -4.3, yp - 0.18, 4.3, yp + 2.99)


# ------------------------------------------------------------------------------
# Capacitors, ladder and supplies
# ------------------------------------------------------------------------------

def capacitors(half, full):
    rect(half, "m3", *VSS_PLATE)
    x0, y0, x1, y1 = LEVEL_CAP
    mim(half, x0, y0, x1 - x0, y1 - y0)
    for bit in (0, 1):
        x0, y0, x1, y1 = FILTER_CAP[bit]
        mim(half, x0, y0, x1 - x0, y1 - y0)
    x0, y0, x1, y1 = FILTER_CAP[2]
    mim(full, x0, y0, x1 - x0, y1 - y0)

    # vss from the column taps and the inverter ptap into the plates
    rect(half, "m2", -5.73, 46.0, -5.47, VSS_LINE[1])
    via(half, "m1", "m2", -5.75, VSS_LINE[0], -5.45, VSS_LINE[1])
    via(half, "m1", "m2", -5.75, INV_Y - 1.3, -5.45, INV_Y - 0.89)
    rect(half, "m2", -7.3, 46.0, -5.47, 46.6)
    via(half, "m2", "m3", -7.3, 46.0, -6.7, 46.6)

    # supply track
    rect(half, "m3", -HALF_WIDTH, VDD_LINE[0], 0.0, VDD_LINE[1])


def ladder(full):
    xs = [LADDER_X + SEGMENT * k for k in range(len(LADDER))]
    bottoms = [y for _, y in LADDER]
    heads = [res_segment(full, x, y, length) for x, (length, y) in zip(xs, LADDER)]
    top = max(y + length for length, y in LADDER) + 2.175
    rect(full, "npc", xs[0] - 0.095, min(bottoms) - 2.175, xs[-1] + 0.445, top)

    def join(a, b, end):
        ha, hb = heads[a][end], heads[b][end]
        rect(full, "m1", ha[0], max(ha[1], hb[1]), hb[2], min(ha[3], hb[3]))

    # vdd - 190 - bank_off - 184 - bank_on - 21 - vss
    for a, end in ((0, 1), (1, 0), (2, 1), (3, 0), (4, 1), (5, 0), (6, 1),
                   (7, 0), (8, 1), (9, 0)):
        join(a, a + 1, end)

    # vdd from the supply track
    x = xs[0]
    via(full, "m1", "m3", x - 0.3, VDD_LINE[0], x + 0.5, VDD_LINE[1])
    rect(full, "m1", x + 0.05, VDD_LINE[0], x + 0.30, heads[0][0][3])

    # bank_off to the level capacitor and the inverter pfets
    rect(full, "m2", -4.93, 42.05, -0.2, 42.55)
    via(full, "m1", "m2", -0.6, 42.05, -0.2, 42.55)
    rect(full, "m2", -4.93, 30.5, -4.67, INV_Y + 1.93 + 2.81)
    rect(full, "m4", -8.6, 30.5, -4.5, 32.5)
    via(full, "m2", "m4", -5.1, 30.5, -4.5, 32.5)

    # bank_on to its capacitor and the inverter nfets
    rect(full, "m1", xs[9] + 0.05, 2.3, 5.0, 3.1)
    via(full, "m1", "m2", 4.6, 2.3, 5.0, 3.1)
    rect(full, "m2", 4.67, 2.3, 4.93, INV_Y - 0.3)
    rect(full, "m4", 4.5, 5.5, 8.6, 7.5)
    via(full, "m2", "m4", 4.5, 5.5, 5.1, 7.5)

    # vss end into the right plate
    head = heads[10][1]
    rect(full, "m1", head[0], 25.7, 7.2, 26.7)
    via(full, "m1", "m3", 6.6, 25.7, 7.2, 26.7)


# ------------------------------------------------------------------------------
# Part
# ------------------------------------------------------------------------------

def draw(cell, x0, y0):
    half = gdstk.Cell("bank_half")
    full = gdstk.Cell("bank_full")

    column(half, full)
    bias(half)
    filters(full)
    filter_routes(full)
    inverters(full)
    capacitors(half, full)
    ladder(full)

    for polygon in half.polygons:
        cell.add(polygon.copy().translate(x0, y0))
        cell.add(polygon.copy().mirror((0, 0), (0, 1)).translate(x0, y0))
    for polygon in full.polygons:
        cell.add(polygon.copy().translate(x0, y0))

    def box(xa, ya, xb, yb):
        return ("m3", (x0 + xa, y0 + ya, x0 + xb, y0 + yb))

    w = HALF_WIDTH
    ports = {
        "vdd": [box(-w, VDD_LINE[0], -w + 1.0, VDD_LINE[1]),
                box(w - 1.0, VDD_LINE[0], w, VDD_LINE[1])],
        "vss": [box(-w, 44.0, -w + 1.0, 46.0), box(w - 1.0, 44.0, w, 46.0)],
    }
    for bit in range(5):
        y = BIT_LEVEL + 1.3 * bit
        ports[f"b{bit}"] = [box(-w, y - 0.5, -w + 1.0, y + 0.5)]
    return {"width": 2 * HALF_WIDTH, "height": HEIGHT, "ports": ports}
