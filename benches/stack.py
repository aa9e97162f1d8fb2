#!/usr/bin/env python3
# ==============================================================================
# stack.py -- headroom of the OTA input stack and the output leg
# ==============================================================================
import functools
import sys

from table import MeasureError, column, core_at_supply, interpolate, run

STACK_SUPPLY = 0.9       # supply at which the headroom is reported


def measure(table):
    supplies = column(table, "vsupply")
    figures = {}
    tail = margins(table, "tail")
    figures["stack_margin_mv"] = interpolate(supplies, tail, STACK_SUPPLY) * 1e3
    figures.update(closing(supplies, tail, "stack"))

    # output leg, the worse of the mirror unit and its cascode
    leg = [min(unit, cascode) for unit, cascode in zip(margins(table, "leg"), margins(table, "cas"))]
    figures["leg_margin_mv"] = interpolate(supplies, leg, STACK_SUPPLY) * 1e3
    figures.update(closing(supplies, leg, "leg"))
    drop = [top - out for top, out in zip(column(table, "vtop"), column(table, "vref"))]
    figures["vtop_vref_mv"] = interpolate(supplies, drop, STACK_SUPPLY) * 1e3
    return figures


def margins(table, device):
    return [vsd - vsat for vsd, vsat in zip(column(table, device + "_vsd"), column(table, device + "_vsat"))]


def closing(supplies, margin, name):
    """The supply at which the margin closes, or the sweep's floor if it never does."""
    lowest = zero_crossing(supplies, margin)
    if lowest is None:
        return {f"{name}_supply_below": min(supplies)}
    return {f"{name}_supply_min": lowest}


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
