#!/usr/bin/env python3
# ==============================================================================
# line.py -- figures of the supply sweep
# ==============================================================================
import sys

from table import MeasureError, box_drift_ppm, column, core_over_sweep, run


def measure(table):
    supplies = column(table, "vsupply")
    if min(supplies) > 0.9 or max(supplies) < 1.32:
        raise MeasureError("the sweep does not reach 0.9 and 1.32 V")
    figures = {}
    vref = column(table, "vref")
    span = max(supplies) - min(supplies)
    figures["reg_pct_per_v"] = box_drift_ppm(vref, span) * 1e-4
    return figures


if __name__ == "__main__":
    sys.exit(run("line", core_over_sweep, measure))
