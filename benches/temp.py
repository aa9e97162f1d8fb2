#!/usr/bin/env python3
# ==============================================================================
# temp.py -- figures of the temperature sweep
# ==============================================================================
import sys

from table import MeasureError, box_drift_ppm, column, core_over_sweep, interpolate, run


def measure(table):
    temps = column(table, "temp-sweep")
    if min(temps) > -40 or max(temps) < 85:
        raise MeasureError("the sweep does not reach -40 and 85 C")
    figures = {}
    vref = column(table, "vref")
    figures["tc_ppm"] = box_drift_ppm(vref, max(temps) - min(temps))
    figures["vr1_mv"] = interpolate(temps, column(table, "vr1"), 27.0) * 1e3
    figures["vref_27"] = interpolate(temps, vref, 27.0)
    return figures


if __name__ == "__main__":
    sys.exit(run("temp", core_over_sweep, measure))
