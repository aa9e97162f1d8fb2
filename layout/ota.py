# ==============================================================================
# ota.py -- layout of the loop amplifier
# ==============================================================================
import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota")


def layer(number, purpose=0):
    return layout.layer(number, purpose)


POLY, CONT, NWELL = layer(5), layer(6), layer(31)
METAL = {1: layer(8), 2: layer(10), 3: layer(30), 4: layer(50), 5: layer(67), 6: layer(126)}
VIA = {1: layer(19), 2: layer(29), 3: layer(49), 4: layer(66), 5: layer(125)}
LABEL4 = layer(50, 25)

WIDE = 0.3     # wires and via pads, kept at 0.3 um to stay out of the wide-metal rules
PITCH = 0.7    # bus pitch in a channel
cells = {}


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(level, x, y):
    box(METAL[level], x - WIDE / 2, y - WIDE / 2, x + WIDE / 2, y + WIDE / 2)


def via(level, x, y):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def device(kind, x, y, turn=pya.DTrans.R0, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
    top.insert(pya.DCellInstArray(cells[key].cell_index(), pya.DTrans(turn, x, y)))


# ------------------------------------------------------------------------------
# Taps and channels
# ------------------------------------------------------------------------------
# Every terminal is a tap (x, y, net, side, level). A Metal1 tap rises in Metal2
# to its net's Metal3 bus in the channel above or below its row, and a Metal5
# tap (a capacitor plate) reaches the bus through Via4 and Via3. Buses of nets
# that leave the row meet the Metal4 risers on the left.
taps = []
risers = {}
RISERS = ["vss", "vdd", "out", "x", "y", "tail", "pb", "inp", "inn", "bias", "enb"]
PORTS = ["vdd", "inp", "inn", "bias", "enb", "out", "vss"]


def riser_x(net):
    return -1.5 - 0.8 * RISERS.index(net)


def tap(x, y, net, side, level=1):
    taps.append((x, y, net, side, level))


def channel(y, tracks, row_taps, side):
    """Buses for the taps of one side of a row, from y away from the row."""
    step = PITCH if side == "above" else -PITCH
    track_y = {name: y + step * index for index, name in enumerate(tracks)}
    spans = {}
    for x, y_tap, net, tap_side, level in row_taps:
        if tap_side != side:
            continue
        y_bus = track_y[net.split("_")[0]]
        if level == 5:
            box(METAL[5], x - WIDE / 2, min(y_tap, y_bus) - WIDE / 2, x + WIDE / 2, max(y_tap, y_bus) + WIDE / 2)
            via(4, x, y_bus)
            via(3, x, y_bus)
            box(METAL[4], x - WIDE / 2, y_bus - 0.25, x + WIDE / 2, y_bus + 0.25)
        else:
            box(METAL[2], x - WIDE / 2, min(y_tap, y_bus) - WIDE / 2, x + WIDE / 2, max(y_tap, y_bus) + WIDE / 2)
            via(1, x, y_tap)
            via(2, x, y_bus)
            pad(1, x, y_tap)
        pad(3, x, y_bus)
        spans.setdefault((net, y_bus), []).append(x)
    for (net, y_bus), xs in spans.items():
        if net in RISERS:
            xs.append(riser_x(net))
            via(3, riser_x(net), y_bus)
            risers.setdefault(net, []).append(y_bus)
        box(METAL[3], min(xs) - WIDE / 2, y_bus - WIDE / 2, max(xs) + WIDE / 2, y_bus + WIDE / 2)
    return y + step * (len(tracks) - 1)


def row(y_bottom, height, below, above, build):
    """Places a row above its lower channel; returns the top of its upper channel."""
    taps.clear()
    y_row = y_bottom + 1.2 + PITCH * max(len(below) - 1, 0) if below else y_bottom
    build(y_row)
    row_taps = list(taps)
    if below:
        channel(y_row - 1.2, below, row_taps, "below")
    return channel(y_row + height + 1.4, above, row_taps, "above") + 1.0


# ------------------------------------------------------------------------------
# Transistor helpers
# ------------------------------------------------------------------------------
STRIP = 0.15  # centre of a PCell's source and drain Metal1 from the diffusion edge
GAP = 1.2     # between fingers


def gate_pad(x, y):
    """Contact on the gate poly just above the diffusion, at (x, y) = (gate centre, top of diffusion)."""
    box(POLY, x - 0.15, y, x + 0.15, y + 0.55)
    box(CONT, x - 0.08, y + 0.28, x + 0.08, y + 0.44)
    box(METAL[1], x - 0.15, y + 0.21, x + 0.15, y + 0.51)


def strap(x1, x2, y, up_strips=()):
    """Metal1 strap over the row top, with the source and drain strips raised to it."""
    box(METAL[1], x1, y + 0.21, x2, y + 0.51)
    for x in up_strips:
        box(METAL[1], x - 0.08, y, x + 0.08, y + 0.51)


def mos(kind, x, y, w, l, source, gate, drain, side=("below", "above", "above"), diode=False):
    """One finger: left strip source, right strip drain, gate contacted on top. Returns its right edge."""
    length = l + 0.68
    device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    left, centre, right = x + STRIP, x + 0.34 + l / 2, x + length - STRIP
    gate_pad(centre, y + w)
    if source == gate == drain:
        strap(left - 0.08, right + 0.08, y + w, (left, right))
        tap(centre, y + w + 0.36, gate, side[1])
        return x + length
    if diode:
        strap(centre - 0.15, right + 0.08, y + w, (right,))
    else:
        tap(right, y + (w - 0.25 if side[2] == "above" else 0.25), drain, side[2])
    tap(left, y + (w - 0.25 if side[0] == "above" else 0.25), source, side[0])
    tap(centre, y + w + 0.36, gate, side[1])
    return x + length


def substrate_tie(x, y, height):
    device("ptap1", x, y - 1.0, w="1u", l=f"{height + 2.6:g}u")
    tap(x + 0.5, y + height + 1.0, "vss", "above")
    return x + 1.4


def well_tie(x, y, height, net, side):
    device("ntap1", x, y, w="1u", l=f"{height:g}u")
    tap(x + 0.5, y + height - 0.5 if side == "above" else y + 0.5, net, side)
    return x + 2.0


# ------------------------------------------------------------------------------
# Capacitors and nulling resistor
# ------------------------------------------------------------------------------
# Each cap_cmim has its bottom plate (Metal5) tapped by a tab, and its top plate
# (TopMetal1) by a tab that drops through TopVia1 onto a Metal5 island 0.6 um
# clear of the wide bottom plate. RZ is eight straight 25 um units in series.
CAP = 38.0
CAP_PITCH = 40.0
RZ_UNITS, RZ_LENGTH, RZ_PITCH = 8, 25.0, 2.0


def capacitor(x, y, top_net, bottom_net):
    device("cmim", x, y, w=f"{CAP:g}u", l=f"{CAP:g}u")
    plate = y + CAP + 0.6
    box(METAL[6], x + 2.0, y + CAP - 1.0, x + 3.64, plate + 1.64)
    box(VIA[5], x + 2.61, plate + 0.8, x + 3.03, plate + 1.22)
    box(METAL[5], x + 2.51, plate + 0.7, x + 3.13, plate + 1.32)
    tap(x + 2.82, plate + 1.01, top_net, "above", level=5)
    tap(x + CAP - 3.0, plate - 0.3, bottom_net, "above", level=5)


def nulling_resistor(x, y):
    chain = ["x"] + [f"rz_{n}" for n in range(2, RZ_UNITS + 1)] + ["cz"]
    for unit in range(RZ_UNITS):
        x_unit = x + RZ_PITCH * unit
        device("rppd", x_unit, y, w="1u", l=f"{RZ_LENGTH:g}u", b=0)
        first, second = chain[unit], chain[unit + 1]
        ends = (first, second) if unit % 2 == 0 else (second, first)
        tap(x_unit + 0.5, y + RZ_LENGTH + 0.28, ends[0], "above")
        tap(x_unit + 0.5, y - 0.28, ends[1], "below")


def passives_row(y):
    nulling_resistor(0.0, y)
    x = RZ_PITCH * RZ_UNITS + 1.5
    capacitor(x, y, "cz", "out")
    capacitor(x + CAP_PITCH, y, "y", "vdd")


# ------------------------------------------------------------------------------
# NMOS devices
# ------------------------------------------------------------------------------
# Mirror load in the order D 1 2 2 1 D, then the second stage and the clamp.
# Substrate ties at both ends and between the groups.
def nmos_group(x, y):
    x = substrate_tie(x, y, 4.0) + 0.8
    for name in ("dummy", "nl1", "nl2", "nl2", "nl1", "dummy"):
        if name == "dummy":
            x = mos("nmos", x, y, 2.0, 4.0, "vss", "vss", "vss") + GAP
        elif name == "nl1":
            x = mos("nmos", x, y, 2.0, 4.0, "vss", "y", "y", diode=True) + GAP
        else:
            x = mos("nmos", x, y, 2.0, 4.0, "vss", "y", "x") + GAP
    x = substrate_tie(x - 0.8, y, 4.0) + 0.8
    for _ in range(2):
        x = mos("nmos", x, y, 4.0, 4.0, "vss", "x", "out") + GAP
    x = mos("nmos", x, y, 1.0, 0.5, "vss", "enb", "x", side=("below", "above", "below")) + 0.4
    return substrate_tie(x, y, 4.0)


# Bias stack, the four 4u/4u fingers of XNB1 and then those of XNB2, with a
# tie between them for LU.b. Every tap leaves upwards, because the upper row
# has no channel below.
def bias_stack(x, y):
    up = ("above", "above", "above")
    x = substrate_tie(x, y, 4.0) + 0.8
    for _ in range(4):
        x = mos("nmos", x, y, 4.0, 4.0, "nb1", "bias", "pb", side=up) + GAP
    x = substrate_tie(x - 0.8, y, 4.0) + 0.8
    for _ in range(4):
        x = mos("nmos", x, y, 4.0, 4.0, "vss", "bias", "nb1", side=up) + GAP
    return substrate_tie(x - 0.8, y, 4.0)


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# Two rows, B A A B under A B B A between dummies, in one n-well tied to the
# tail. A is XPA (inp, drain x), B is XPC (inn, drain y).
PAIR_W, PAIR_L = 10.0, 2.0
pair_rows = []


def pair_half(order, side, x, y):
    x = well_tie(x, y, PAIR_W, "tail", side)
    for name in ["dummy"] + list(order) + ["dummy"]:
        if name == "dummy":
            x = mos("pmos", x, y, PAIR_W, PAIR_L, "tail", "tail", "tail", side=(side, side, side))
        elif name == "a":
            x = mos("pmos", x, y, PAIR_W, PAIR_L, "tail", "inp", "x", side=(side, "above", side))
        else:
            x = mos("pmos", x, y, PAIR_W, PAIR_L, "tail", "inn", "y", side=(side, "above", side))
        x += GAP
    x = well_tie(x - 0.2, y, PAIR_W, "tail", side)
    pair_rows.append((y, x))
    return x


# ------------------------------------------------------------------------------
# PMOS bias devices
# ------------------------------------------------------------------------------
# Bias diode B and tail T between the two second-stage load fingers L, in the
# order L T B L, in the vdd well. Dummies at the ends would put the inner
# fingers near the 20 um limit of LU.a.
def bias_group(x, y):
    x_well = x
    x = well_tie(x, y, 5.0, "vdd", "above")
    drains = {"l": "out", "t": "tail", "b": "pb"}
    for name in "ltbl":
        x = mos("pmos", x, y, 5.0, 4.0, "vdd", "pb", drains[name], side=("above", "above", "above"),
                diode=name == "b") + GAP
    x = well_tie(x - 0.2, y, 5.0, "vdd", "above")
    box(NWELL, x_well - 0.8, y - 0.8, x - 0.2, y + 6.0)
    return x


# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------
# The lower pair row shares its channels with the NMOS devices, the upper one
# with the PMOS bias devices and the bias stack.
def lower_row(y):
    nmos_group(pair_half("baab", "below", 0.0, y) + 1.0, y)


def upper_row(y):
    x = bias_group(pair_half("abba", "above", 0.0, y) + 3.6, y)
    bias_stack(x + 1.0, y)


y = row(0.0, CAP + 0.6, ["rz"], ["rz", "cz", "x", "out", "y", "vdd"], passives_row) + 1.0
y = row(y, PAIR_W, ["tail", "x", "y", "vss"], ["inp", "inn", "vss", "y", "x", "out", "enb"], lower_row)
y = row(y, PAIR_W, [], ["inp", "inn", "tail", "x", "y", "vdd", "pb", "out", "bias", "nb1", "vss"], upper_row)
box(NWELL, -0.8, pair_rows[0][0] - 0.8, pair_rows[0][1] - 0.2, pair_rows[1][0] + PAIR_W + 1.0)

# ------------------------------------------------------------------------------
# Risers and labels
# ------------------------------------------------------------------------------
for net, ys in risers.items():
    x = riser_x(net)
    box(METAL[4], x - WIDE / 2, min(ys) - WIDE / 2, x + WIDE / 2, max(max(ys), min(ys) + 0.4) + WIDE / 2)
    if net in PORTS:
        top.shapes(LABEL4).insert(pya.DText(net, pya.DTrans(x, max(ys))))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/ota.gds")
