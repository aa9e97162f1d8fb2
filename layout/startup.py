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
# (the capacitor's) drops onto it from Metal4. Buses of nets that leave their
# row meet the net's Metal4 riser on the left, where the net is labelled.
taps = []
risers = {}
RISERS = ["under", "vss", "vdd", "en", "enb", "vgp", "vcp", "na", "vref", "g",
          "sense", "sl", "sn", "idle", "kick", "enx"]

# sense, sl, sn and idle are labelled like the ports because benches probe
# them, and under a layout fault only labelled nets keep their names.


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
        if net in RISERS:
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
# Under 0.3 um the PCell widens the diffusion to 0.3 um at both contacts and
# sets the gate 0.03 um further in, so such a device is placed by its contact
# ends and is 0.06 um longer.
STRIP = 0.15  # centre of a PCell's source and drain Metal1 from the diffusion edge
GAP = 1.2     # diffusion to diffusion between devices


def body(w, l):
    """Height of the contact ends, gate offset and length of one finger."""
    inset = 0.37 if w < 0.3 else 0.34
    return max(w, 0.3), inset, l + 2 * inset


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
    height, inset, length = body(w, l)
    device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    left, centre, right = x + STRIP, x + inset + l / 2, x + length - STRIP
    gate_pad(centre, y + height, l)
    for strip, net, strip_side in ((left, source, side[0]), (right, drain, side[2])):
        if strip_side:
            tap(strip, y + (height - 0.25 if strip_side == "above" else min(0.25, height / 2)), net, strip_side)
    if side[1]:
        tap(centre, y + height + 0.36, gate, side[1])
    return x + length + GAP


def bar(x_left, x_right, y, w):
    """Metal1 bar at the foot of a row, from a right strip to the next device's left strip."""
    low, high = (y + 0.1, y + 0.38) if w >= 0.5 else (y, y + 0.28)
    box(METAL[1], x_left - 0.08, low, x_right + 0.08, high)


def series(kind, x, y, w, l, nets, gate, ends=("below", "above"), gap=GAP):
    """Devices in series from nets[0] to nets[-1], joined on bars, gates strapped on Metal1."""
    height, inset, length = body(w, l)
    centres = []
    for index in range(len(nets) - 1):
        first, last = index == 0, index == len(nets) - 2
        mos(kind, x, y, w, l, nets[index], gate, nets[index + 1],
            side=(ends[0] if first else None, None, ends[1] if last else None))
        centres.append(x + inset + l / 2)
        if not last:
            bar(x + length - STRIP, x + length + gap + STRIP, y, w)
        x += length + gap
    box(METAL[1], centres[0] - 0.15, y + height + 0.21, centres[-1] + 0.15, y + height + 0.51)
    tap(centres[len(centres) // 2], y + height + 0.36, gate, "above")
    return x - gap + GAP


def pair(kind, x, y, w, lengths, nets, gates, sides, join=0.8):
    """Two devices in series from nets[0] to nets[2] on their own gates, joined on a bar."""
    length = body(w, lengths[0])[2]
    mos(kind, x, y, w, lengths[0], nets[0], gates[0], nets[1], side=(sides[0], "above", None))
    bar(x + length - STRIP, x + length + join + STRIP, y, w)
    return mos(kind, x + length + join, y, w, lengths[1], nets[1], gates[1], nets[2], side=(None, "above", sides[1]))


def substrate_tie(x, y, side="below"):
    device("ptap1", x, y - 0.5, w="1u", l="2u")
    tap(x + 0.5, y if side == "below" else y + 1.0, "vss", side)
    return x + 1.0 + GAP


def well_tie(x, y):
    device("ntap1", x, y, w="1u", l="2u")
    tap(x + 0.5, y + 1.5, "vdd", "above")
    return x + 1.0 + GAP


# ------------------------------------------------------------------------------
# Sense resistor, hold capacitor and sense load
# ------------------------------------------------------------------------------
# XRM is eight straight 12.5 um units in a meander, turned on Metal1 bars. XCS
# sits beside it. Its top plate leaves on TopMetal1 for a landing pad outside
# the bottom plate, and both plates reach Metal4 through stacked vias. The
# sense load lies at the top of the row between two substrate ties, so that
# its taps reach the channel above. It is drawn as M1 is, three 4u/4u fingers
# side by side in series.
RM_W, RM_L, RM_PITCH, RM_UNITS = 0.5, 12.5, 2.0, 8
CS_SIDE = 12.0
LOAD_W, LOAD_L = 4.0, 4.0


def passives(y):
    for unit in range(RM_UNITS):
        x = RM_PITCH * unit
        device("rppd", x, y, w=f"{RM_W:g}u", l=f"{RM_L:g}u", b=0)
        turn = y - 0.28 if unit % 2 == 0 else y + RM_L + 0.28
        if unit < RM_UNITS - 1:
            box(METAL[1], x + 0.02, turn - 0.15, x + RM_PITCH + 0.48, turn + 0.15)
    tap(RM_W / 2, y + RM_L + 0.28, "sense", "above")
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
    tap(x_land, plate_top + 1.2, "sense", "above", level=4)

    # sense load
    y_load = y + RM_L - LOAD_W
    x = substrate_tie(x_cap + CS_SIDE + 1.5, y_load, "above")
    x = series("nmos", x, y_load, LOAD_W, LOAD_L, ["vss", "l3", "l2", "sl"], "g", ends=("above", "above"), gap=0.8)
    substrate_tie(x, y_load, "above")


# ------------------------------------------------------------------------------
# Sense offset
# ------------------------------------------------------------------------------
# XSF1 to XSF5 are five 50 um fingers stacked one above the other, XSF1 on
# top, and joined at alternate ends on Metal1 bars. A Metal1 strap joins their
# gate pads across the channels below. A substrate tie strip runs under the
# whole stack, because ties at the ends alone would leave the middle of a
# finger 25 um from a tie (LU.b).
OFFSET_W, OFFSET_L, OFFSET_UNITS = 0.15, 50.0, 5
OFFSET_PITCH = 1.2
OFFSET_NETS = ["sense", "sf1", "sf2", "sf3", "sf4", "vss"]
STRIP_L = 0.3
OFFSET_HEIGHT = STRIP_L + 1.0 + (OFFSET_UNITS - 1) * OFFSET_PITCH + 0.3


def offset_row(y):
    height, inset, length = body(OFFSET_W, OFFSET_L)
    x_left, x_right = STRIP, length - STRIP
    y_first = y + OFFSET_HEIGHT - height

    # stack from the top, each finger joined to the one above at alternate ends
    for index in range(OFFSET_UNITS):
        y_unit = y_first - index * OFFSET_PITCH
        left, right = OFFSET_NETS[index], OFFSET_NETS[index + 1]
        if index % 2:
            left, right = right, left
        side = ("above", "above", None) if index == 0 else (None, None, None)
        mos("nmos", 0.0, y_unit, OFFSET_W, OFFSET_L, left, "enx", right, side=side)
        if index:
            x_join = x_right if index % 2 else x_left
            box(METAL[1], x_join - 0.08, y_unit + 0.02, x_join + 0.08, y_unit + OFFSET_PITCH + 0.28)

    # gate strap
    y_last = y_first - (OFFSET_UNITS - 1) * OFFSET_PITCH
    centre = inset + OFFSET_L / 2
    box(METAL[1], centre - 0.15, y_last + height + 0.21, centre + 0.15, y_first + height + 0.51)

    # tie strip, joined to the vss end of the last finger
    strip_w = length + 2.0
    device("ptap1", 0.0, y, w=f"{strip_w:g}u", l=f"{STRIP_L:g}u")
    box(METAL[1], x_right - 0.08, y + 0.07, x_right + 0.08, y_last + 0.28)
    tap(strip_w - 0.5, y + STRIP_L / 2, "vss", "above")


# ------------------------------------------------------------------------------
# vgp pull-down
# ------------------------------------------------------------------------------
# Two 20 um fingers with a substrate tie between them, so that every N+ area
# stays well within 20 um of a tie.
PULL_W, PULL_L = 0.15, 20.0


def pulldown_row(y):
    x = substrate_tie(0.0, y)
    x = mos("nmos", x, y, PULL_W, PULL_L, "vss", "kick", "v1")
    x = substrate_tie(x, y)
    x = mos("nmos", x, y, PULL_W, PULL_L, "v1", "kick", "vgp", side=("above", "above", "above"))
    substrate_tie(x, y)


# ------------------------------------------------------------------------------
# Sense leg and kick
# ------------------------------------------------------------------------------
# The sense leg is one half of a mirror leg with its cascode, drawn as the
# mirror's halves are. XSG's short gate sends its source and drain down, so
# that their wires keep clear of the gate's.
LEG_W, LEG_L, CAS_L = 5.0, 4.0, 1.0
KICK_L, JOIN = 10.0, 0.8


def nwell(x_right, y, height):
    box(NWELL, -0.8, y - 0.8, x_right - 0.2, y + height + 1.0)


def kick_row(y):
    x = well_tie(0.0, y)

    # sense leg and its cascode
    x = pair("pmos", x, y, LEG_W, (LEG_L, CAS_L), ["vdd", "sp", "sense"], ["vgp", "vcp"], ("above", "below"), JOIN)
    x = well_tie(x, y)

    # kick, two long devices on sn and the enable switch
    x_switch = x + 2 * (KICK_L + 0.68 + JOIN)
    series("pmos", x, y, 0.5, KICK_L, ["vdd", "k1", "k2"], "sn", ends=("above", None), gap=JOIN)
    bar(x_switch - JOIN - STRIP, x_switch + STRIP, y, 0.5)
    x = mos("pmos", x_switch, y, 0.5, 1.0, "k2", "enb", "na", side=(None, "above", "below"))

    # vgp switch and the PMOS of the en inverter and buffer
    x = mos("pmos", x, y, 1.0, 0.5, "vdd", "en", "vgp", side=("below", "above", "below"))
    x = mos("pmos", x, y, 0.5, 1.0, "vdd", "en", "enb", side=("below", "above", "below"))
    x = mos("pmos", x, y, 0.5, 1.0, "vdd", "enb", "enx", side=("below", "above", "below"))
    x = well_tie(x, y)
    nwell(x, y, LEG_W)


# ------------------------------------------------------------------------------
# Release logic
# ------------------------------------------------------------------------------
# under is driven by a few nA and must rise before idle falls when en rises,
# so every device on it sits at the left end of the two logic rows, next to
# its riser. XD and XH0 are drawn drain first for that reason. The two
# arming-level copies XH0 and XH1 lie side by side, and XHP, which holds under
# at vdd while en is low, follows XH2.
ARM_L = 16.0
COPY_W, COPY_L = 0.3, 8.0


def nmos_row(y):
    x = substrate_tie(0.0, y)

    # arming level and the pull-downs of sn and kick
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "under", "sn")
    x = mos("nmos", x, y, 1.0, ARM_L, "under", "vref", "vss", side=("above", "above", "below"))
    x = substrate_tie(x, y)
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "idle", "sn")
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "sn", "kick")
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "enb", "kick")
    x = substrate_tie(x, y)

    # output pull-down
    x = series("nmos", x, y, 0.3, 0.13, ["vss", "o3", "o2", "vref"], "idle", gap=0.4)
    x = substrate_tie(x, y)

    # en inverter and buffer, power-down switches and the idle inverter
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "en", "enb")
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "enb", "enx")
    x = mos("nmos", x, y, 1.0, 1.0, "vss", "enb", "na")
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "enb", "sense")
    x = mos("nmos", x, y, 0.5, 1.0, "vss", "sense", "idle")
    substrate_tie(x, y)


def logic_row(y):
    x = well_tie(0.0, y)

    # sn gate, arming-level copies, hysteresis switch and under's pull-up
    x = pair("pmos", x, y, 0.5, (1.0, 1.0), ["sn", "g1", "vdd"], ["under", "idle"], ("below", "above"))
    x = mos("pmos", x, y, COPY_W, COPY_L, "under", "vgp", "vdd", side=("below", "above", "above"))
    length = body(COPY_W, COPY_L)[2]
    mos("pmos", x, y, COPY_W, COPY_L, "vdd", "vgp", "h1", side=("above", "above", None))
    bar(x + length - STRIP, x + length + JOIN + STRIP, y, COPY_W)
    x = mos("pmos", x + length + JOIN, y, 0.5, 1.0, "h1", "sn", "under", side=(None, "above", "below"))
    x = mos("pmos", x, y, 0.5, 1.0, "under", "en", "vdd", side=("below", "above", "above"))
    x = well_tie(x, y)

    # idle inverter and the kick gate
    x = mos("pmos", x, y, 0.5, 1.0, "vdd", "sense", "idle", side=("above", "above", "below"))
    x = pair("pmos", x, y, 0.5, (1.0, 1.0), ["vdd", "q1", "kick"], ["sn", "enb"], ("above", "below"))
    x = well_tie(x, y)
    nwell(x, y, 2.0)


# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------
y = row(0.0, OFFSET_HEIGHT, [], ["sense", "enx", "vss"], offset_row)
y = row(y, RM_L + 0.5, [], ["vss", "sense", "sl", "g"], passives)
y = row(y, 1.0, ["vss"], ["kick", "v1", "vgp"], pulldown_row)
y = row(y + 1.0, LEG_W, ["vdd", "vgp", "na", "enb", "sense", "enx"], ["vdd", "vgp", "vcp", "sn", "en", "enb"], kick_row)
y = row(y + 1.0, 1.0, ["vss"], ["under", "sn", "vref", "idle", "kick", "enb", "en", "na", "sense", "enx"], nmos_row)
y = row(y + 1.0, 2.0, ["under", "sn", "idle", "kick"], ["under", "vdd", "vgp", "idle", "sn", "sense", "enb", "en"], logic_row)

# ------------------------------------------------------------------------------
# Risers and labels
# ------------------------------------------------------------------------------
for net, ys in risers.items():
    x = riser_x(net)
    box(METAL[4], x - WIDE / 2, min(ys) - WIDE / 2, x + WIDE / 2, max(max(ys), min(ys) + 0.4) + WIDE / 2)
    top.shapes(LABEL4).insert(pya.DText(net, pya.DTrans(x, max(ys))))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/startup.gds")
