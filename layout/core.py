# ==============================================================================
# core.py -- layout of the reference core
# ==============================================================================
import math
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
LABEL = {2: layer(10, 25), 3: layer(30, 25), 4: layer(50, 25)}

WIDE = 0.3     # wires and via pads, kept at 0.3 um to stay out of the wide-metal rules
PITCH = 0.7    # bus pitch in a channel
cells = {}

# trim switches and their well, as in cells/trim.spice
FINE_W,   FINE_L   = 4.0, 0.3
COARSE_W, COARSE_L = 8.0, 0.3
SWITCH_FINGERS     = 1
SWITCH_WELL        = "vtop"


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(level, x, y):
    box(METAL[level], x - WIDE / 2, y - WIDE / 2, x + WIDE / 2, y + WIDE / 2)


def via(level, x, y):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(level, net, x, y):
    top.shapes(LABEL[level]).insert(pya.DText(net, pya.DTrans(x, y)))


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
# the row meet the Metal4 risers on the left. A net takes the track of its own
# name, or else that of its prefix (r1 for r1_2), a track named "r1 la" is shared
# by nets that never overlap in x, and a track named "" stays free.
taps = []
risers = {}
RISERS = ["vss", "vdd", "vgp", "vcp", "ns", "na", "vtop", "nb", "ns1", "g", "rsb", "vref"]

# ns1, ns, vtop and t32 are labelled like the ports because benches probe them,
# and under a layout fault only labelled nets keep their names.


def riser_x(net):
    return -1.5 - 0.8 * RISERS.index(net)


def tap(x, y, net, side):
    taps.append((x, y, net, side))


def channel(y, tracks, row_taps, side):
    """Buses for the taps of one side of a row, from y away from the row."""
    step = PITCH if side == "above" else -PITCH
    track_y = {name: y + step * index for index, names in enumerate(tracks) for name in names.split()}
    spans = {}
    for x, y_tap, net, tap_side in row_taps:
        if tap_side != side:
            continue
        y_bus = track_y[net] if net in track_y else track_y[net.split("_")[0]]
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
    """One finger: left strip source, right strip drain, gate contacted on top.

    A strip whose side is None is wired by the caller. Returns the right edge.
    """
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
    elif side[2]:
        tap(right, y + (w - 0.25 if side[2] == "above" else 0.25), drain, side[2])
    if side[0]:
        tap(left, y + (w - 0.25 if side[0] == "above" else 0.25), source, side[0])
    tap(centre, y + w + 0.36, gate, side[1])
    return x + length


def substrate_tie(x, y, height):
    """A ptap column in place of the finger gap before x, 0.8 um clear on both sides; returns the next x."""
    device("ptap1", x - 0.4, y - 1.0, w="1u", l=f"{height + 2.6:g}u")
    tap(x + 0.1, y + height + 1.0, "vss", "above")
    return x + 1.4


def well_tie(x, y, height):
    device("ntap1", x, y, w="1u", l=f"{height:g}u")
    tap(x + 0.5, y + height - 0.5, "vdd", "above")
    return x + 1.8


# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------
# RLA and RLB are one row of narrow units, A B A B ... A B B A ... B A, which
# is mirrored about its centre, so both centroids fall on it. R1 and RSb follow
# in one row of equal straight units, ten R1 units among 23 RSb units in the
# order S S R S S R S S R S S R S S R S, then one RSb unit in the centre, then
# the same order mirrored. Each array ends in a dummy at both sides. Chains
# turn at alternate ends.
R_WIDTH, R_LENGTH, R_PITCH = 1.2, 30.0, 2.1
RL_WIDTH, RL_LENGTH, RL_PITCH = 0.5, 25.0, 1.4
R_HALF = "ssrssrssrssrssrs"


def unit_array(x, y, order, chains, width, length, pitch):
    used = {name: 0 for name in chains}
    for position, kind in enumerate(order):
        x_unit = x + pitch * position
        device("rppd", x_unit, y, w=f"{width:g}u", l=f"{length:g}u", b=0)
        if kind == "dummy":
            ends = ("vss", "vss")
        else:
            unit = used[kind]
            used[kind] += 1
            first, second = chains[kind][unit], chains[kind][unit + 1]
            ends = (first, second) if unit % 2 == 0 else (second, first)
        tap(x_unit + width / 2, y + length + 0.28, ends[0], "above")
        tap(x_unit + width / 2, y - 0.28, ends[1], "below")
    return x + pitch * len(order)


def resistors(y):
    half = ["la", "lb"] * 6
    chains = {"la": ["na"] + [f"la_{n}" for n in range(2, 13)] + ["g"],
              "lb": ["nb"] + [f"lb_{n}" for n in range(2, 13)] + ["g"]}
    x = unit_array(0.0, y, ["dummy"] + half + half[::-1] + ["dummy"], chains, RL_WIDTH, RL_LENGTH, RL_PITCH)

    half = ["r1" if letter == "r" else "rs" for letter in R_HALF]
    chains = {"r1": ["ns1"] + [f"r1_{n}" for n in range(2, 11)] + ["vss"],
              "rs": ["rsb"] + [f"rs_{n}" for n in range(2, 24)] + ["ns"]}
    unit_array(x + 0.5, y, ["dummy"] + half + ["rs"] + half[::-1] + ["dummy"], chains, R_WIDTH, R_LENGTH, R_PITCH)


# ------------------------------------------------------------------------------
# DTMOS
# ------------------------------------------------------------------------------
# One 55 um finger, as simulated. Eight 10 um fingers of the former 80u/2u
# device took vref from 0.534 V to 0.403 V at typical in the kit's model. The
# finger lies on its side over a well tie of its own.
DT_W, DT_L = 55.0, 2.0


def dtmos_row(y):
    device("ntap1", 0.0, y, w=f"{DT_W:g}u", l="1u")
    y_device = y + 2.5
    device("pmos", 0.0, y_device + DT_L + 0.68, pya.DTrans.R270, w=f"{DT_W:g}u", l=f"{DT_L:g}u", ng=1)
    gate = y_device + 0.34 + DT_L / 2
    box(POLY, DT_W, gate - 0.15, DT_W + 0.7, gate + 0.15)
    box(CONT, DT_W + 0.4, gate - 0.08, DT_W + 0.56, gate + 0.08)
    box(METAL[1], DT_W + 0.33, gate - 0.15, DT_W + 0.63, gate + 0.15)
    tap(DT_W + 0.48, gate, "vss", "below")
    for x in (4.0, 22.0, 40.0):
        tap(x, y + 0.5, "vss", "below")
        tap(x + 10.0, y_device + STRIP, "vss", "below")
        tap(x + 5.0, y_device + DT_L + 0.68 - STRIP, "ns", "above")
    box(NWELL, -0.8, y - 0.8, DT_W + 1.0, y_device + DT_L + 0.68 + 0.8)


# ------------------------------------------------------------------------------
# PTAT pair
# ------------------------------------------------------------------------------
# Three rows of fourteen 4u/4u fingers inside a ring of dummies, rows listed
# from the bottom. M1 (a) and Ms (s) form a cross in the centre, and the 32
# fingers of the M2 units (b) fill the rest, so all three share the array's
# centre. The two spare places of the middle row are dummies (d). Substrate
# ties run down both ends and between columns 5 and 6 and 11 and 12, symmetric
# about the centre, which keeps every finger within 18 um of a tie.
FINGER_W, FINGER_L = 4.0, 4.0
PAIR = ["dddddddddddddddd",
        "dbbbbbbsabbbbbbd",
        "ddbbbbassabbbbdd",
        "dbbbbbbasbbbbbbd",
        "dddddddddddddddd"]
TIES_BEFORE = (0, 5, 11)
FINGER_NETS = {"d": ("vss", "vss", "vss"), "a": ("vss", "g", "na"), "s": ("vss", "g", "g"), "b": ("ns1", "g", "nb")}


def pair_row(pattern, vcp_sink=False):
    def build(y):
        # the vcp sink, one finger of M1, sits left of the array, near the vcp riser
        if vcp_sink:
            mos("nmos", 0.0, y, FINGER_W, FINGER_L, "vss", "g", "vcp")
        x = FINGER_L + 0.68 + GAP
        for column, name in enumerate(pattern):
            if column in TIES_BEFORE:
                x = substrate_tie(x, y, FINGER_W)
            source, gate, drain = FINGER_NETS[name]
            x = mos("nmos", x, y, FINGER_W, FINGER_L, source, gate, drain, diode=name == "s") + GAP
        substrate_tie(x, y, FINGER_W)
    return build


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
# Nine places, each a 5u/4u leg unit with its 5u/1u cascode on its right, in
# the order 1 2 3 2 T 1 3 1 2. The centre place T holds two well ties. Every
# place has the same pitch and orientation, so legs 1, 2 and 3 share one
# centroid, and so do their cascodes. A short dummy ends the row on each side.
LEG_W, LEG_L, CAS_L = 5.0, 4.0, 1.0
LEGS = [1, 2, 3, 2, None, 1, 3, 1, 2]
JOIN = 0.8    # leg to its cascode


def mirror_row(y):
    leg, cascode = LEG_L + 0.68, CAS_L + 0.68
    place = leg + JOIN + cascode + GAP
    outputs = {1: "na", 2: "nb", 3: "vtop"}

    x = well_tie(0.0, y, LEG_W)
    x = mos("pmos", x, y, LEG_W, CAS_L, "vdd", "vdd", "vdd") + GAP
    for number in LEGS:
        if number is None:
            well_tie(x - 0.4, y, LEG_W)
            well_tie(x + place - 1.8, y, LEG_W)
            x += place
            continue
        p = f"p{number}"
        x_cascode = mos("pmos", x, y, LEG_W, LEG_L, "vdd", "vgp", p, side=("above", "above", None)) + JOIN
        mos("pmos", x_cascode, y, LEG_W, CAS_L, p, "vcp", outputs[number], side=(None, "above", "below"))

        # the leg drain and the cascode source meet on a Metal1 bar
        joint = (x + leg - STRIP, x_cascode + STRIP)
        box(METAL[1], joint[0] - 0.08, y + 0.1, joint[1] + 0.08, y + 0.38)
        tap(sum(joint) / 2, y + 0.24, p, "below")
        x += place
    x = mos("pmos", x, y, LEG_W, CAS_L, "vdd", "vdd", "vdd") + 0.8
    x = well_tie(x, y, LEG_W)
    x = mos("pmos", x, y, 1.0, 10.0, "vdd", "vcp", "vcp", side=("above", "above", "above"), diode=True) + 0.8
    x = well_tie(x, y, LEG_W)
    box(NWELL, -0.8, y - 0.8, x - 0.2, y + LEG_W + 1.0)


# ------------------------------------------------------------------------------
# Trim string and tap mux
# ------------------------------------------------------------------------------
# The 64 segments stand in one row between two dummies, from rsb on the left to
# vtop on the right, and each tap joins its two segments at alternate ends. Tap 0
# is rsb itself, whose stub stops short of the left dummy. Below the string lie
# the fine select buses, the fine switches, one under each tap, then the group
# buses with vref and the well tie, and the coarse switches, each on its side
# under its group. All 72 switches share one n-well.
SEGMENT_W, SEGMENT_L = 1.2, 4.5
GROUPS, TAPS = 8, 8


def switch_length(length):
    return SWITCH_FINGERS * (length + 0.38) + 0.3


# The tap pitch leaves room for a fine switch and its gate contact under each tap.
TAP_PITCH = max(R_PITCH, math.ceil((switch_length(FINE_L) + 0.9) * 10) / 10)

# heights in the band, from the bottom of the coarse switches
FINE_Y   = switch_length(COARSE_L) + 4.6
STRING_Y = FINE_Y + FINE_W / SWITCH_FINGERS + 8.1
BAND     = STRING_Y + SEGMENT_L


def switch(x, y, width, length, nets, sides, gate_top, lying=False):
    """A PMOS of SWITCH_FINGERS fingers; returns its source, gate and drain points.

    Drawn with u across the fingers and v along them, and a lying switch has v
    along x. Sources are joined beyond the top of the diffusion, drains beyond
    its bottom, and the gates by a poly bar at the top or bottom, contacted
    beside the device. A point whose side is None is wired by the caller.
    """
    def at(u, v):
        return (x + v, y + u) if lying else (x + u, y + v)

    def rect(target, u1, v1, u2, v2):
        box(target, *at(u1, v1), *at(u2, v2))

    finger = width / SWITCH_FINGERS
    device("pmos", x, y, pya.DTrans.M45 if lying else pya.DTrans.R0,
           w=f"{width:g}u", l=f"{length:g}u", ng=SWITCH_FINGERS)
    strips = [STRIP + index * (length + 0.38) for index in range(SWITCH_FINGERS + 1)]
    sources, drains = strips[0::2], strips[1::2]
    # bars clear the other strips' ends by 0.2 um
    for strip in sources:
        rect(METAL[1], strip - 0.08, finger, strip + 0.08, finger + 0.5)
    for strip in drains:
        rect(METAL[1], strip - 0.08, -0.5, strip + 0.08, 0.0)
    rect(METAL[1], sources[0] - 0.08, finger + 0.2, sources[-1] + 0.08, finger + 0.5)
    rect(METAL[1], drains[0] - 0.08, -0.5, drains[-1] + 0.08, -0.2)

    u_gate = switch_length(length) + 0.3
    v_bar = finger + 0.85 if gate_top else -0.85
    for strip in strips[:-1]:
        rect(POLY, strip + 0.19, finger if gate_top else 0.0, strip + 0.19 + length, v_bar)
    rect(POLY, strips[0] + 0.19, v_bar - 0.15, u_gate + 0.15, v_bar + 0.15)
    rect(CONT, u_gate - 0.08, v_bar - 0.08, u_gate + 0.08, v_bar + 0.08)
    rect(METAL[1], u_gate - 0.15, v_bar - 0.15, u_gate + 0.15, v_bar + 0.15)

    points = [at(sources[0], finger - 0.25), at(u_gate, v_bar), at(drains[0], 0.25)]
    for point, net, side in zip(points, nets, sides):
        if side:
            tap(*point, net, side)
    return points


def drop(x, y_from, y_to):
    """Metal2 from a string tap straight down to its fine switch."""
    box(METAL[2], x - WIDE / 2, y_to - WIDE / 2, x + WIDE / 2, y_from + WIDE / 2)
    for y in (y_from, y_to):
        via(1, x, y)
        pad(1, x, y)


def trim_band(y):
    nodes = ["rsb"] + [f"t{index}" for index in range(1, GROUPS * TAPS)] + ["vtop"]
    y_fine, y_string = y + FINE_Y, y + STRING_Y
    head = {"top": y_string + SEGMENT_L + 0.28, "bottom": y_string - 0.28}

    def column(index):
        return TAP_PITCH * index

    def joint_x(node):
        return column(node) + (TAP_PITCH + SEGMENT_W) / 2

    # string and dummies
    for index in range(len(nodes) + 1):
        device("rppd", column(index), y_string, w=f"{SEGMENT_W:g}u", l=f"{SEGMENT_L:g}u", b=0)
    for index in (0, len(nodes)):
        for side in ("top", "bottom"):
            tap(column(index) + SEGMENT_W / 2, head[side], "vss", "above")
    tap(column(1) + SEGMENT_W / 2, head["top"], nodes[0], "above")
    tap(column(len(nodes) - 1) + SEGMENT_W / 2, head["top" if len(nodes) % 2 else "bottom"], nodes[-1], "selects")

    # taps and fine switches
    for node in range(len(nodes) - 1):
        y_head = head["bottom" if node % 2 else "top"]
        x_start = column(node) + 0.02 if node else joint_x(node) - WIDE / 2
        box(METAL[1], x_start, y_head - 0.15, column(node + 1) + SEGMENT_W - 0.02, y_head + 0.15)
        group, select = divmod(node, TAPS)
        x = joint_x(node)
        source, gate, drain = switch(x - STRIP, y_fine, FINE_W, FINE_L,
                                     (nodes[node], f"fine_n{select}", f"group{group}"),
                                     (None, "selects", "groups"), gate_top=True)
        drop(x, y_head, source[1])
        if group == 0:
            label(3, f"fine_n{select}", gate[0], y_string - 1.2 - PITCH * (select + 1))
        if nodes[node] == "t32":
            label(2, "t32", x, (y_head + source[1]) / 2)

    # coarse switches, the source under a fine drain of the group
    for group in range(GROUPS):
        x_source = joint_x(TAPS * group + TAPS - 2) + FINE_L + 0.38
        source, gate, drain = switch(x_source + 0.25 - COARSE_W / SWITCH_FINGERS, y, COARSE_W, COARSE_L,
                                     (f"group{group}", f"coarse_n{group}", "vref"),
                                     ("groups", "below", "groups"), gate_top=False, lying=True)
        box(METAL[3], gate[0] - 1.0, y - 1.2 - WIDE / 2, gate[0] + 1.0, y - 1.2 + WIDE / 2)
        label(3, f"coarse_n{group}", gate[0], y - 1.2)

    # well and its tie
    x_left = joint_x(0) - STRIP - 1.5
    x_right = joint_x(len(nodes) - 2) + switch_length(FINE_L) + 1.0
    y_tie = y_fine - 3.2
    device("ntap1", x_left, y_tie, w=f"{x_right - x_left:.2f}u", l="1u")
    tap(x_left + 0.5, y_tie + 0.5, SWITCH_WELL, "groups")
    box(NWELL, x_left - 0.8, y - 1.0, x_right + 0.8, y_fine + FINE_W / SWITCH_FINGERS + 1.2)

    channel(y_string - 1.2, ["vtop"] + [f"fine_n{select}" for select in range(TAPS)], taps, "selects")
    groups = " ".join(f"group{group}" for group in range(GROUPS))
    channel(y_fine - 1.0, [groups, "vref", SWITCH_WELL], taps, "groups")


# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------
# nb takes the track next to its row with a free track beyond it, and the
# resistor arrays put RLB at the riser end. Wiring on nb, much more than on na,
# costs loop phase margin and slows the start-up at slow_cold. An odd RSb chain
# ends at the bottom of the resistor row, so ns takes the outermost track below it.
coarse_selects = " ".join(f"coarse_n{group}" for group in range(GROUPS))
y = row(0.0, BAND, [coarse_selects], ["rsb", "vss"], trim_band) + 1.0
y = row(y, R_LENGTH, ["r1 la", "rs lb", "vss", "ns"],
        ["nb", "na", "g", "r1 la", "rs lb", "vss", "ns1", "rsb"], resistors) + 1.0
y = row(y, DT_L + 3.2, ["vss"], ["ns"], dtmos_row) + 1.0
for index, pattern in enumerate(PAIR):
    if set(pattern) == {"d"}:
        y = row(y, FINGER_W, [], ["vss"], pair_row(pattern))
    else:
        above = ["nb", "", "vss", "g", "na"] + (["vcp"] if index == 2 else [])
        y = row(y, FINGER_W, ["ns1", "vss"], above, pair_row(pattern, vcp_sink=index == 2))
y = row(y + 1.0, LEG_W, ["nb", "", "p1", "p2", "p3", "na", "vtop"], ["vgp", "", "vcp", "vdd"], mirror_row)

# ------------------------------------------------------------------------------
# Risers and labels
# ------------------------------------------------------------------------------
for net, ys in risers.items():
    x = riser_x(net)
    box(METAL[4], x - WIDE / 2, min(ys) - WIDE / 2, x + WIDE / 2, max(max(ys), min(ys) + 0.4) + WIDE / 2)
    label(4, net, x, max(ys))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/core.gds")
