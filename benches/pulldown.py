#!/usr/bin/env python3
# ==============================================================================
# pulldown.py -- figures of the pull-down leakage bench
# ==============================================================================
import sys

from table import MeasureError, alive, column, core_at_end, core_current_ua, run, settled


def measure(table):
    time = column(table, "time")
    if not alive(core_current_ua(settled(time, column(table, "vr1x")))):
        raise MeasureError("the reference with the extra stack did not start")
    vref = settled(time, column(table, "vref"))
    shift = vref - settled(time, column(table, "vrefx"))
    leak = settled(time, column(table, "ileak"))
    if leak <= 0:
        raise MeasureError("the extra stack draws no current from the output")
    return {
        "vref": vref,
        "shift_uv": shift * 1e6,
        "leak_pa": leak * 1e12,
        "r_out_kohm": shift / leak * 1e-3,
    }


if __name__ == "__main__":
    sys.exit(run("pulldown", core_at_end, measure))
