# ==============================================================================
# startup.py -- layout of the start-up block
# ==============================================================================
import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("startup")


def layer(number, purpose=0):
    return layout.layer(number, purpose)


POLY, CONT, NWELL = layer(5), layer(6), layer(31)
METAL = {1: layer(8), 2: layer(10), 3: layer(30), 4: layer(50), 5: layer(67)}
VIA = {1: layer(19), 2: layer(29), 3: layer(49), 4: layer(66)}
TOP_VIA, TOP_METAL = layer(125), layer(126)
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
# to its net's Metal3 bus in the channel above or below its row, a Metal4 tap
# (the capacitor's) drops onto it from Metal4. Every bus meets its net's Metal4
# riser on the left, where the net is labelled.
taps = []
risers = {}
RISERS = ["vss", "vdd", "en", "enb", "vgp", "vcp", "na", "vref", "sn", "sl"]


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
        y_bus = track_y[net]
        if level == 1:
            box(METAL[2], x - WIDE / 2, min(y_tap, y_bus) - WIDE / 2, x + WIDE / 2, max(y_tap, y_bus) + WIDE / 2)
            via(1, x, y_tap)
            via(2, x, y_bus)
            pad(1, x, y_tap)
        else:
            box(METAL[4], x - WIDE / 2, min(y_tap, y_bus) - WIDE / 2, x + WIDE / 2, max(y_tap, y_bus) + WIDE / 2)
            via(3, x, y_bus)
        pad(3, x, y_bus)
        spans.setdefault((net, y_bus), []).append(x)
    for (net, y_bus), xs in spans.items():
        xs.append(riser_x(net))
        via(3, riser_x(net), y_bus)
        risers.setdefault(net, []).append(y_bus)
        box(METAL[3], min(xs) - WIDE / 2, y_bus - WIDE / 2, max(xs) + WIDE / 2, y_bus + WIDE / 2)


def row(y_bottom, height, below, above, build):
    """Places a row above its lower channel; returns the top of its upper channel."""
    taps.clear()
    y_row = y_bottom + 1.2 + PITCH * max(len(below) - 1, 0) if below else y_bottom
    build(y_row)
    row_taps = list(taps)
    if below:
        channel(y_row - 1.2, below, row_taps, "below")
    y_top = y_row + height + 1.4
    channel(y_top, above, row_taps, "above")
    return y_top + PITCH * (len(above) - 1) + 1.0


# ------------------------------------------------------------------------------
# Transistor helpers
# ------------------------------------------------------------------------------
STRIP = 0.15  # centre of a PCell's source and drain Metal1 from the diffusion edge
GAP = 1.2     # diffusion to diffusion between devices


def gate_pad(x, y, l):
    """Contact on the gate poly just above the diffusion, at (x, y) = (gate centre, top of diffusion)."""
    if l < 0.3:
        # a short gate keeps its own width up to the pad, clear of the diffusion edge
        box(POLY, x - l / 2, y, x + l / 2, y + 0.25)
        box(POLY, x - 0.15, y + 0.2, x + 0.15, y + 0.55)
    else:
        box(POLY, x - 0.15, y, x + 0.15, y + 0.55)
    box(CONT, x - 0.08, y + 0.28, x + 0.08, y + 0.44)
    box(METAL[1], x - 0.15, y + 0.21, x + 0.15, y + 0.51)


def mos(kind, x, y, w, l, source, gate, drain, side=("below", "above", "above")):
    """One finger: left strip source, right strip drain, gate contacted on top.

    A terminal whose side is None is wired by the caller. Returns the x where
    the next device may start.
    """
    length = l + 0.68
    device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    left, centre, right = x + STRIP, x + 0.34 + l / 2, x + length - STRIP
    gate_pad(centre, y + w, l)
    for strip, net, strip_side in ((left, source, side[0]), (right, drain, side[2])):
        if strip_side:
            tap(strip, y + (w - 0.25 if strip_side == "above" else min(0.25, w / 2)), net, strip_side)
    if side[1]:
        tap(centre, y + w + 0.36, gate, side[1])
    return x + length + GAP


def bar(x_left, x_right, y, w):
    """Metal1 bar at the foot of a row, from a right strip to the next device's left strip."""
    low, high = (y + 0.1, y + 0.38) if w >= 0.5 else (y, y + 0.28)
    box(METAL[1], x_left - 0.08, low, x_right + 0.08, high)


def series(kind, x, y, w, l, nets, gate, ends=("below", "above"), gap=GAP):
    """Devices in series from nets[0] to nets[-1], joined on bars, gates strapped on Metal1."""
    length = l + 0.68
    centres = []
    for index in range(len(nets) - 1):
        first, last = index == 0, index == len(nets) - 2
        mos(kind, x, y, w, l, nets[index], gate, nets[index + 1],
            side=(ends[0] if first else None, None, ends[1] if last else None))
        centres.append(x + 0.34 + l / 2)
        if not last:
            bar(x + length - STRIP, x + length + gap + STRIP, y, w)
        x += length + gap
    box(METAL[1], centres[0] - 0.15, y + w + 0.21, centres[-1] + 0.15, y + w + 0.51)
    tap(centres[len(centres) // 2], y + w + 0.36, gate, "above")
    return x - gap + GAP


# ------------------------------------------------------------------------------
# Sense resistor and hold capacitor
# ------------------------------------------------------------------------------
# XRM is eight straight 12.5 um units in a meander, turned on Metal1 bars. XCS
# sits beside it. Its top plate leaves on TopMetal1 for a landing pad outside
# the bottom plate, and both plates reach Metal4 through stacked vias.
RM_W, RM_L, RM_PITCH, RM_UNITS = 0.5, 12.5, 2.0, 8
CS_SIDE = 12.0


def passives(y):
    for unit in range(RM_UNITS):
        x = RM_PITCH * unit
        device("rppd", x, y, w=f"{RM_W:g}u", l=f"{RM_L:g}u", b=0)
        turn = y - 0.28 if unit % 2 == 0 else y + RM_L + 0.28
        if unit < RM_UNITS - 1:
            box(METAL[1], x + 0.02, turn - 0.15, x + RM_PITCH + 0.48, turn + 0.15)
    tap(RM_W / 2, y + RM_L + 0.28, "sn", "above")
    tap((RM_UNITS - 1) * RM_PITCH + RM_W / 2, y + RM_L + 0.28, "sl", "above")

    x_cap, y_cap = RM_UNITS * RM_PITCH + 3.0, y + RM_L - CS_SIDE - 3.5
    device("cmim", x_cap, y_cap, w=f"{CS_SIDE:g}u", l=f"{CS_SIDE:g}u")
    plate_top = y_cap + CS_SIDE + 0.6

    # bottom plate: a Metal5 tab above the plate, then Via4 onto Metal4
    x_tab = x_cap + 1.5
    box(METAL[5], x_tab - 0.3, plate_top - 0.1, x_tab + 0.3, plate_top + 0.9)
    via(4, x_tab, plate_top + 0.5)
    pad(4, x_tab, plate_top + 0.5)
    tap(x_tab, plate_top + 0.5, "vss", "above", level=4)

    # top plate: TopMetal1 up to a Metal5 landing pad, then Via4 onto Metal4
    x_land = x_cap + CS_SIDE - 2.0
    box(TOP_METAL, x_land - 0.82, y_cap + CS_SIDE - 1.0, x_land + 0.82, plate_top + 2.9)
    box(METAL[5], x_land - 0.5, plate_top + 0.9, x_land + 0.5, plate_top + 2.6)
    box(TOP_VIA, x_land - 0.21, plate_top + 1.9, x_land + 0.21, plate_top + 2.32)
    via(4, x_land, plate_top + 1.2)
    pad(4, x_land, plate_top + 1.2)
    tap(x_land, plate_top + 1.2, "sn", "above", level=4)


# ------------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------------
# Substrate ties at both ends and in the middle keep every N+ area well within
# 20 um of a tie. The sense load is drawn as M1 is, three 1u/4u units in series.
def substrate_tie(x, y):
    device("ptap1", x, y - 0.5, w="1u", l="2u")
    tap(x + 0.5, y, "vss", "below")
    return x + 1.0 + GAP


def nmos_row(y):
    x = substrate_tie(0.0, y)
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "en", "enb")
    x = mos("nmos", x, y, 1.0, 1.0, "vss", "enb", "na")
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "enb", "sn")
    x = substrate_tie(x, y)
    x = series("nmos", x, y, 0.3, 0.13, ["vss", "o3", "o2", "vref"], "enb", gap=0.4)
    x = substrate_tie(x, y)
    x = series("nmos", x, y, 1.0, 4.0, ["vss", "l3", "l2", "sl"], "na", gap=0.8)
    substrate_tie(x, y)


# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------
# The sense leg is one half of a mirror leg with its cascode, drawn as the
# mirror's halves are. XSG's short gate sends its source and drain down, so
# that their wires keep clear of the gate's.
LEG_W, LEG_L, CAS_L = 5.0, 4.0, 1.0
KICK_L, JOIN = 10.0, 0.8


def well_tie(x, y):
    device("ntap1", x, y, w="1u", l="2u")
    tap(x + 0.5, y + 1.5, "vdd", "above")
    return x + 1.0 + GAP


def pmos_row(y):
    x = well_tie(0.0, y)

    # sense leg and its cascode
    x_cascode = x + LEG_L + 0.68 + JOIN
    mos("pmos", x, y, LEG_W, LEG_L, "vdd", "vgp", "sp", side=("above", "above", None))
    bar(x_cascode - JOIN - STRIP, x_cascode + STRIP, y, LEG_W)
    x = mos("pmos", x_cascode, y, LEG_W, CAS_L, "sp", "vcp", "sn", side=(None, "above", "below"))
    x = well_tie(x, y)

    # kick, two long devices on sn and the enable switch
    x_switch = x + 2 * (KICK_L + 0.68 + JOIN)
    series("pmos", x, y, 0.5, KICK_L, ["vdd", "k1", "k2"], "sn", ends=("above", None), gap=JOIN)
    bar(x_switch - JOIN - STRIP, x_switch + STRIP, y, 0.5)
    x = mos("pmos", x_switch, y, 0.5, 1.0, "k2", "enb", "na", side=(None, "above", "below"))

    # vgp switch and the en inverter's PMOS
    x = mos("pmos", x, y, 1.0, 0.5, "vdd", "en", "vgp", side=("below", "above", "below"))
    x = mos("pmos", x, y, 0.5, 1.0, "vdd", "en", "enb", side=("below", "above", "below"))
    x = well_tie(x, y)
    box(NWELL, -0.8, y - 0.8, x - 0.2, y + LEG_W + 1.0)


# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------
y = row(0.0, RM_L + 0.5, [], ["vss", "sn", "sl"], passives)
y = row(y, 1.0, ["vss"], ["en", "enb", "na", "sn", "sl", "vref"], nmos_row)
y = row(y + 1.0, LEG_W, ["vdd", "vgp", "na", "enb", "sn"], ["vdd", "vgp", "vcp", "sn", "en", "enb"], pmos_row)

# ------------------------------------------------------------------------------
# Risers and labels
# ------------------------------------------------------------------------------
for net, ys in risers.items():
    x = riser_x(net)
    box(METAL[4], x - WIDE / 2, min(ys) - WIDE / 2, x + WIDE / 2, max(max(ys), min(ys) + 0.4) + WIDE / 2)
    top.shapes(LABEL4).insert(pya.DText(net, pya.DTrans(x, max(ys))))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/startup.gds")
