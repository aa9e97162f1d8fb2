# ==============================================================================
# core.py -- layout of the reference core
# ==============================================================================
import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")


def layer(number, purpose=0):
    return layout.layer(number, purpose)


POLY, CONT, NWELL = layer(5), layer(6), layer(31)
METAL = {1: layer(8), 2: layer(10), 3: layer(30), 4: layer(50)}
VIA = {1: layer(19), 2: layer(29), 3: layer(49)}
LABEL4 = layer(50, 25)

WIDE = 0.3     # wires and via pads, kept at 0.3 um to stay out of the wide-metal rules
PITCH = 0.7    # bus pitch in a channel
cells = {}


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(level, x, y):
    box(METAL[level], x - WIDE / 2, y - WIDE / 2, x + WIDE / 2, y + WIDE / 2)


def device(kind, x, y, turn=pya.DTrans.R0, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
    top.insert(pya.DCellInstArray(cells[key].cell_index(), pya.DTrans(turn, x, y)))


# ------------------------------------------------------------------------------
# Taps and channels
# ------------------------------------------------------------------------------
# Every terminal is a tap (x, y, net, side). A tap rises in Metal2 to its net's
# Metal3 bus in the channel above or below its row, and buses of nets that leave
# the row meet the Metal4 risers on the left.
taps = []
risers = {}
RISERS = ["vss", "vdd", "vgp", "vcp", "na", "nb", "vref", "ns1", "ns"]

# ns1 and ns are labelled like the ports because benches probe them, and under
# a layout fault only labelled nets keep their names.


def riser_x(net):
    return -1.5 - 0.8 * RISERS.index(net)


def tap(x, y, net, side):
    taps.append((x, y, net, side))


def channel(y, tracks, row_taps, side):
    """Buses for the taps of one side of a row, from y away from the row."""
    step = PITCH if side == "above" else -PITCH
    track_y = {name: y + step * index for index, name in enumerate(tracks)}
    spans = {}
    for x, y_tap, net, tap_side in row_taps:
        if tap_side != side:
            continue
        y_bus = track_y[net.split("_")[0]]
        box(METAL[2], x - WIDE / 2, min(y_tap, y_bus) - WIDE / 2, x + WIDE / 2, max(y_tap, y_bus) + WIDE / 2)
        box(VIA[1], x - 0.095, y_tap - 0.095, x + 0.095, y_tap + 0.095)
        box(VIA[2], x - 0.095, y_bus - 0.095, x + 0.095, y_bus + 0.095)
        pad(1, x, y_tap)
        pad(3, x, y_bus)
        spans.setdefault((net, y_bus), []).append(x)
    for (net, y_bus), xs in spans.items():
        if net in RISERS:
            xs.append(riser_x(net))
            box(VIA[3], riser_x(net) - 0.095, y_bus - 0.095, riser_x(net) + 0.095, y_bus + 0.095)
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
    """One finger: left strip source, right strip drain, gate contacted on top."""
    length = l + 0.68
    device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    left, centre, right = x + STRIP, x + 0.34 + l / 2, x + length - STRIP
    gate_pad(centre, y + w)
    if source == gate == drain:
        strap(left - 0.08, right + 0.08, y + w, (left, right))
        tap(centre, y + w + 0.36, gate, side[1])
        return
    if diode:
        strap(centre - 0.15, right + 0.08, y + w, (right,))
    else:
        tap(right, y + (w - 0.25 if side[2] == "above" else 0.25), drain, side[2])
    tap(left, y + (w - 0.25 if side[0] == "above" else 0.25), source, side[0])
    tap(centre, y + w + 0.36, gate, side[1])


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------
# R1 and RS are one row of equal straight units in the order S R S, so both
# share a centroid, with a dummy at each end. Chains turn at alternate ends.
UNIT_PITCH = 2.1
UNIT_LENGTH = 30.0


def resistors(y):
    order = ["dummy"] + ["r1" if index % 3 == 1 else "rs" for index in range(36)] + ["dummy"]
    chains = {"r1": ["ns1"] + [f"r1_{n}" for n in range(2, 13)] + ["vss"],
              "rs": ["vref"] + [f"rs_{n}" for n in range(2, 25)] + ["ns"]}
    used = {"r1": 0, "rs": 0}
    for position, kind in enumerate(order):
        x = UNIT_PITCH * position
        device("rppd", x, y, w="1.2u", l=f"{UNIT_LENGTH:g}u", b=0)
        ends = {"top": (x + 0.6, y + UNIT_LENGTH + 0.28), "bottom": (x + 0.6, y - 0.28)}
        if kind == "dummy":
            nets = {"top": "vss", "bottom": "vss"}
        else:
            unit = used[kind]
            used[kind] += 1
            first, second = chains[kind][unit], chains[kind][unit + 1]
            nets = {"top": first, "bottom": second} if unit % 2 == 0 else {"top": second, "bottom": first}
        for end, (tap_x, tap_y) in ends.items():
            tap(tap_x, tap_y, nets[end], "above" if end == "top" else "below")


# ------------------------------------------------------------------------------
# DTMOS
# ------------------------------------------------------------------------------
# One 80 um finger, as simulated. Eight 10 um fingers took vref from 0.534 V
# to 0.403 V at typical in the kit's model. The finger lies on its side over
# a well tie of its own.
DT_W, DT_L = 80.0, 2.0


def dtmos_row(y):
    device("ntap1", 0.0, y, w=f"{DT_W:g}u", l="1u")
    y_device = y + 2.5
    device("pmos", 0.0, y_device + DT_L + 0.68, pya.DTrans.R270, w=f"{DT_W:g}u", l=f"{DT_L:g}u", ng=1)
    gate = y_device + 0.34 + DT_L / 2
    box(POLY, DT_W, gate - 0.15, DT_W + 0.7, gate + 0.15)
    box(CONT, DT_W + 0.4, gate - 0.08, DT_W + 0.56, gate + 0.08)
    box(METAL[1], DT_W + 0.33, gate - 0.15, DT_W + 0.63, gate + 0.15)
    tap(DT_W + 0.48, gate, "vss", "below")
    for x in (5.0, 25.0, 45.0, 65.0):
        tap(x, y + 0.5, "vss", "below")
        tap(x + 10.0, y_device + STRIP, "vss", "below")
        tap(x + 5.0, y_device + DT_L + 0.68 - STRIP, "ns", "above")
    box(NWELL, -0.8, y - 0.8, DT_W + 1.0, y_device + DT_L + 0.68 + 0.8)


# ------------------------------------------------------------------------------
# PTAT pair
# ------------------------------------------------------------------------------
# 3 x 3 common centroid, M1 in the centre and the eight M2 units around it,
# inside a ring of dummies. Substrate ties run down both sides, within 15 um
# of every unit (LU.b allows 20 um).
CELL_PITCH = 5.88
ARRAY_X = 2.2
ROW_HEIGHT = 4.0


def ptat_row(index):
    def build(y):
        for column in range(5):
            x = ARRAY_X + CELL_PITCH * column
            if index in (0, 4) or column in (0, 4):
                mos("nmos", x, y, 4.0, 4.0, "vss", "vss", "vss")
            elif index == column == 2:
                mos("nmos", x, y, 4.0, 4.0, "vss", "na", "na", diode=True)
            else:
                mos("nmos", x, y, 4.0, 4.0, "ns1", "nb", "nb", diode=True)
        for x in (0.0, ARRAY_X + CELL_PITCH * 5 - 1.2 + 0.4):
            device("ptap1", x, y - 1.0, w="1u", l=f"{ROW_HEIGHT + 2.6:g}u")
            tap(x + 0.5, y + ROW_HEIGHT + 1.0, "vss", "above")
        if index == 2:
            # cascode-bias sink beside the pair, inside the reach of its ties
            mos("nmos", ARRAY_X + CELL_PITCH * 5 + 1.6, y, 1.5, 4.0, "vss", "na", "vcp")
    return build


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
# Legs split in halves, each stacked with its cascode half, in the order
# 1 2 3 3 2 1, so the three legs and the three cascodes share one centroid.
LEG_W, LEG_L, CAS_L = 5.0, 4.0, 1.0


def mirror_row(y):
    leg, cascode = LEG_L + 0.68, CAS_L + 0.68

    def well_tie(x):
        device("ntap1", x, y, w="1u", l=f"{LEG_W:g}u")
        tap(x + 0.5, y + LEG_W - 0.5, "vdd", "above")
        return x + 2.0

    x = well_tie(0.0)
    mos("pmos", x, y, LEG_W, LEG_L, "vdd", "vdd", "vdd")
    x += leg + 1.2
    outputs = {1: "na", 2: "nb", 3: "vref"}
    for place, number in enumerate((1, 2, 3, 3, 2, 1)):
        first_half = place < 3
        if place == 3:
            x = well_tie(x - 0.2)
        p, o = f"p{number}", outputs[number]
        if first_half:
            mos("pmos", x, y, LEG_W, LEG_L, "vdd", "vgp", p, side=("above", "above", "below"))
            x_cascode = x + leg + 0.8
            mos("pmos", x_cascode, y, LEG_W, CAS_L, p, "vcp", o, side=("below", "above", "below"))
            joint = (x + leg - STRIP, x_cascode + STRIP)
            x = x_cascode + cascode + 1.2
        else:
            mos("pmos", x, y, LEG_W, CAS_L, o, "vcp", p, side=("below", "above", "below"))
            x_leg = x + cascode + 0.8
            mos("pmos", x_leg, y, LEG_W, LEG_L, p, "vgp", "vdd", side=("below", "above", "above"))
            joint = (x + cascode - STRIP, x_leg + STRIP)
            x = x_leg + leg + 1.2
        # the leg drain and the cascode source meet on a Metal1 bar
        box(METAL[1], joint[0] - 0.08, y + 0.1, joint[1] + 0.08, y + 0.38)
        taps[:] = [entry for entry in taps if not (entry[2] == p and entry[0] in joint)]
        tap(sum(joint) / 2, y + 0.24, p, "below")
    mos("pmos", x, y, LEG_W, LEG_L, "vdd", "vdd", "vdd")
    x = well_tie(x + leg + 1.0)
    mos("pmos", x, y, 1.0, 10.0, "vdd", "vcp", "vcp", side=("above", "above", "above"), diode=True)
    x = well_tie(x + 10.68 + 1.0)
    box(NWELL, -0.8, y - 0.8, x - 0.2, y + LEG_W + 1.0)


# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------
y = row(0.0, UNIT_LENGTH, ["r1", "rs", "vss"], ["r1", "rs", "ns1", "vss", "vref", "ns"], resistors) + 1.0
y = row(y, DT_L + 3.2, ["vss"], ["ns"], dtmos_row)
for index in range(5):
    below = {1: ["ns1"], 2: ["ns1", "vss"], 3: ["ns1"]}.get(index, [])
    above = {1: ["vss", "nb"], 2: ["vss", "nb", "na", "vcp"], 3: ["vss", "nb"]}.get(index, ["vss"])
    y = row(y, ROW_HEIGHT, below, above, ptat_row(index))
y = row(y + 1.0, LEG_W, ["p1", "p2", "p3", "na", "nb", "vref"], ["vdd", "vgp", "vcp"], mirror_row)

# ------------------------------------------------------------------------------
# Risers and labels
# ------------------------------------------------------------------------------
for net, ys in risers.items():
    x = riser_x(net)
    box(METAL[4], x - WIDE / 2, min(ys) - WIDE / 2, x + WIDE / 2, max(max(ys), min(ys) + 0.4) + WIDE / 2)
    top.shapes(LABEL4).insert(pya.DText(net, pya.DTrans(x, max(ys))))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/core.gds")
