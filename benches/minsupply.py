#!/usr/bin/env python3
# ==============================================================================
# minsupply.py -- minimum operating supply
# ==============================================================================
import functools
import math
import sys

from table import BAND, MeasureError, column, core_at_supply, interpolate, run

MINSUPPLY_TOP = 0.9      # V, the output there is the reference of the band


def measure(table):
    supplies, vref = column(table, "vsupply"), column(table, "vref")
    if max(supplies) < MINSUPPLY_TOP - 1e-9:
        raise MeasureError(f"the sweep does not reach {MINSUPPLY_TOP:g} V")
    reference = interpolate(supplies, vref, MINSUPPLY_TOP)
    figures = {}
    figures["vref_0v9"] = reference
    figures["vdd_min_v"] = band_exit(supplies, vref, MINSUPPLY_TOP, reference)
    return figures


def band_exit(supplies, values, top, reference, band=BAND):
    """Highest supply below top at which values leave the band around reference.

    The walk runs down from top, stops at the first point outside the band and
    interpolates the edge that it crossed.
    """
    limit = abs(reference) * band
    pairs = [(top, reference)]
    pairs += sorted(((s, v) for s, v in zip(supplies, values) if s < top), key=lambda pair: -pair[0])
    for (s0, v0), (s1, v1) in zip(pairs, pairs[1:]):
        if abs(v1 - reference) > limit:
            edge = reference + math.copysign(limit, v1 - reference)
            return s0 + (s1 - s0) * (edge - v0) / (v1 - v0)
    raise MeasureError("the output never leaves the band in the sweep")


if __name__ == "__main__":
    sys.exit(run("minsupply", functools.partial(core_at_supply, supply=MINSUPPLY_TOP), measure))
