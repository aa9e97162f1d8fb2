#!/usr/bin/env python3
# ==============================================================================
# area.py -- device area and drawn area estimate
# ==============================================================================
"""Prints the device area of the core, the OTA and the start-up block, and the
drawn area of each: measured for the drawn core, estimated for the other two.

Usage: area.py [--cells DIR] [--core-gds FILE | --core-area UM2]

Every line of a subcircuit must parse. A line that does not stops the script,
so that a device of an unknown kind never drops out of the sum.
"""

import argparse
import glob
import os
import re
import sys

# ------------------------------------------------------------------------------
# Device kinds
# ------------------------------------------------------------------------------
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
CAPACITOR_MODELS = {"cap_cmim"}
WIRE_MODELS = {"cparasitic"}
TERMINALS = {"mos": 4, "resistor": 3, "capacitor": 2, "wire": 2}
KINDS = ("mos", "resistor", "capacitor")

# The kit's cmim cell draws its Metal5 plate 0.6 um beyond the MIM plate on
# every side (read from the PCell at 5, 12 and 38 um). A capacitor is counted
# at that outline and not scaled by the core's factor, because the factor
# comes from a block of MOS and resistor arrays with dummies and would count
# a plain plate five times over.
CAPACITOR_EDGE_UM = 0.6

BLOCKS = ("core", "ota", "startup")
DRAWN_BLOCK = "core"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class AreaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist input
# ------------------------------------------------------------------------------
def spice_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise AreaError(f"{where}: cannot read the value {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(path):
    """(line number, text) of a SPICE file, continuations joined, comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}")
    lines = []
    for number, text in enumerate(raw, start=1):
        text = text.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text.strip()))
    return lines


def parse_element(words, where):
    """Split an X line into its nodes, its cell and its parameters."""
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise AreaError(f"{where}: cannot read the parameter {word!r}")
            parameters[name.lower()] = value
        elif parameters:
            raise AreaError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word.lower())
    if len(positional) < 2:
        raise AreaError(f"{where}: no nodes or no cell")
    return positional[:-1], positional[-1], parameters


def parse_device(words, where):
    """One element as ('device', kind, area, outline) or ('instance', cell, nodes, count)."""
    if not words[0].lower().startswith("x"):
        raise AreaError(f"{where}: no area rule for element {words[0]}")
    nodes, cell, parameters = parse_element(words, where)
    for name, value in parameters.items():
        if value.startswith("{") or value.startswith("'"):
            raise AreaError(f"{where}: parameter {name} is an expression")
    count = spice_number(parameters.get("m", "1"), where)
    if count < 1 or count != int(count):
        raise AreaError(f"{where}: m={parameters['m']} is not a whole count")

    if cell in MOS_MODELS:
        kind = "mos"
    elif cell in RESISTOR_MODELS:
        kind = "resistor"
    elif cell in CAPACITOR_MODELS:
        kind = "capacitor"
    elif cell in WIRE_MODELS:
        kind = "wire"
    else:
        return ("instance", cell, len(nodes), int(count))

    if len(nodes) != TERMINALS[kind]:
        raise AreaError(f"{where}: {cell} has {len(nodes)} terminals, expected {TERMINALS[kind]}")
    if kind == "wire":
        return ("device", kind, 0.0, 0.0)
    for name in ("w", "l"):
        if name not in parameters:
            raise AreaError(f"{where}: {cell} has no {name}")
    width = spice_number(parameters["w"], where) * 1e6
    length = spice_number(parameters["l"], where) * 1e6
    if width <= 0 or length <= 0:
        raise AreaError(f"{where}: {cell} is {width:g} um by {length:g} um")
    if kind == "mos":
        fingers = spice_number(parameters.get("ng", "1"), where)
        if fingers < 1 or fingers != int(fingers):
            raise AreaError(f"{where}: ng={parameters['ng']} is not a whole count")

    # w of a kit MOS is the total width over all fingers
    area = width * length * count
    outline = area
    if kind == "capacitor":
        outline = (width + 2 * CAPACITOR_EDGE_UM) * (length + 2 * CAPACITOR_EDGE_UM) * count
    return ("device", kind, area, outline)


def read_library(paths):
    """{subcircuit: (ports, [(where, element)])} of every file, each line parsed."""
    library = {}
    for path in paths:
        current = None
        for number, text in logical_lines(path):
            where = f"{path}:{number}"
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: .subckt inside subcircuit {current}")
                if len(words) < 2:
                    raise AreaError(f"{where}: .subckt without a name")
                current = words[1].lower()
                if current in library:
                    raise AreaError(f"{where}: subcircuit {current} is defined twice")
                library[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends outside a subcircuit")
                current = None
            elif current is None:
                raise AreaError(f"{where}: {words[0]} outside a subcircuit")
            elif keyword.startswith("."):
                raise AreaError(f"{where}: no area rule for {words[0]}")
            else:
                library[current][1].append((where, parse_device(words, where)))
        if current is not None:
            raise AreaError(f"{path}: subcircuit {current} has no .ends")
    return library


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------
def block_areas(library, name, parents=()):
    """{'mos', 'resistor', 'capacitor', 'outline': um2} of one subcircuit and its children."""
    if name not in library:
        raise AreaError(f"no subcircuit {name}")
    if name in parents:
        raise AreaError(f"subcircuit {name} instantiates itself")
    sums = dict.fromkeys(KINDS + ("outline",), 0.0)
    for where, element in library[name][1]:
        if element[0] == "device":
            _, kind, area, outline = element
            if kind != "wire":
                sums[kind] += area
            if kind == "capacitor":
                sums["outline"] += outline
            continue
        _, cell, node_count, count = element
        if cell not in library:
            raise AreaError(f"{where}: no area rule and no subcircuit for {cell}")
        if node_count != len(library[cell][0]):
            raise AreaError(f"{where}: {cell} has {len(library[cell][0])} ports, the instance {node_count} nodes")
        child = block_areas(library, cell, parents + (name,))
        for key in sums:
            sums[key] += child[key] * count
    return sums


def device_sum(sums):
    return sums["mos"] + sums["resistor"] + sums["capacitor"]


def overhead_factor(drawn_area, sums):
    """Drawn area over MOS and resistor area of a drawn block, capacitor outlines taken out."""
    active = sums["mos"] + sums["resistor"]
    if active <= 0:
        raise AreaError("the drawn block has no MOS or resistor area")
    if drawn_area <= sums["outline"]:
        raise AreaError(f"drawn area {drawn_area:g} um2 is not larger than its capacitors")
    return (drawn_area - sums["outline"]) / active


def estimated_area(sums, factor):
    return (sums["mos"] + sums["resistor"]) * factor + sums["outline"]


# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
def layout_area(path):
    """Bounding-box area of the single top cell of a GDS file, in um2."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
    try:
        import rules
    except ImportError:
        raise AreaError("the klayout Python module is missing; give --core-area instead")
    if not os.path.isfile(path):
        raise AreaError(f"{path} is missing; run make layout first")
    try:
        _, top = rules.top_cell(path)
    except rules.RulesError as error:
        raise AreaError(str(error))
    box = top.dbbox()
    if box.empty():
        raise AreaError(f"{path} is empty")
    return box.width() * box.height()


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(library, drawn_area, drawn_source):
    sums = {block: block_areas(library, block) for block in BLOCKS}
    factor = overhead_factor(drawn_area, sums[DRAWN_BLOCK])
    core_active = sums[DRAWN_BLOCK]["mos"] + sums[DRAWN_BLOCK]["resistor"]
    lines = [
        f"Drawn core area      {drawn_area:9.1f} um2  {drawn_source}",
        f"Core MOS + resistor  {core_active:9.1f} um2  schematic netlists",
        f"Overhead factor      {factor:9.2f}      ratio of the two, applied to MOS and resistor area",
        f"Capacitor edge       {CAPACITOR_EDGE_UM:9.1f} um   outline of the kit's cmim cell beyond the plate",
        "",
        f"{'Block':<8} {'MOS':>9} {'Resistor':>9} {'Capacitor':>10} {'Sum':>9} {'Drawn':>9}  Basis",
        f"{'':<8} {'um2':>9} {'um2':>9} {'um2':>10} {'um2':>9} {'um2':>9}",
    ]
    total = dict.fromkeys(KINDS, 0.0)
    total_drawn = 0.0
    for block in BLOCKS:
        if block == DRAWN_BLOCK:
            drawn, basis = drawn_area, "drawn, bounding box"
        else:
            drawn, basis = estimated_area(sums[block], factor), "estimate, schematic"
        for kind in KINDS:
            total[kind] += sums[block][kind]
        total_drawn += drawn
        lines.append(f"{block:<8} {sums[block]['mos']:9.1f} {sums[block]['resistor']:9.1f} "
                     f"{sums[block]['capacitor']:10.1f} {device_sum(sums[block]):9.1f} {drawn:9.1f}  {basis}")
    lines.append(f"{'total':<8} {total['mos']:9.1f} {total['resistor']:9.1f} "
                 f"{total['capacitor']:10.1f} {device_sum(total):9.1f} {total_drawn:9.1f}  "
                 "core drawn, OTA and start-up estimated")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="area.py")
    parser.add_argument("--cells", default="cells")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--core-gds", default="build/layout/core.gds")
    source.add_argument("--core-area", type=float)
    options = parser.parse_args(argv[1:])
    try:
        paths = sorted(glob.glob(os.path.join(options.cells, "*.spice")))
        if not paths:
            raise AreaError(f"no netlists in {options.cells}")
        library = read_library(paths)
        if options.core_area is not None:
            drawn_area, drawn_source = options.core_area, "given with --core-area"
        else:
            drawn_area = layout_area(options.core_gds)
            drawn_source = f"bounding box of {options.core_gds}"
        print(report(library, drawn_area, drawn_source))
    except AreaError as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
