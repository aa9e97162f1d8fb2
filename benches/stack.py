#!/usr/bin/env python3
# ==============================================================================
# stack.py -- headroom of the OTA input stack
# ==============================================================================
import functools
import sys

from table import MeasureError, column, core_at_supply, interpolate, run

STACK_SUPPLY = 0.9       # supply at which the OTA tail headroom is reported


def measure(table):
    supplies = column(table, "vsupply")
    margins = [vsd - vsat for vsd, vsat in zip(column(table, "tail_vsd"), column(table, "tail_vsat"))]
    figures = {}
    figures["stack_margin_mv"] = interpolate(supplies, margins, STACK_SUPPLY) * 1e3
    lowest = zero_crossing(supplies, margins)
    if lowest is None:
        figures["stack_supply_below"] = min(supplies)
    else:
        figures["stack_supply_min"] = lowest
    return figures


def zero_crossing(xs, ys):
    """x at which y first falls through zero, walking from the largest x down.

    None when y stays positive down to the sweep's floor.
    """
    pairs = sorted(zip(xs, ys), reverse=True)
    if pairs[0][1] <= 0:
        raise MeasureError("the margin is not positive at the top of the sweep")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if y1 <= 0 < y0:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    return None


if __name__ == "__main__":
    sys.exit(run("stack", functools.partial(core_at_supply, supply=STACK_SUPPLY), measure))
