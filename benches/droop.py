#!/usr/bin/env python3
# ==============================================================================
# droop.py -- figures of the supply droop bench
# ==============================================================================
import sys

from table import column, core_at_end, run, settled

DROOP_START = 150.0e-6   # supply falls from 1.32 V to 0.9 V over 150 to 160 us


def measure(table):
    time = column(table, "time")
    figures = {}
    vref = column(table, "vref")
    final = settled(time, vref)
    lowest = min(v for t, v in zip(time, vref) if t >= DROOP_START)
    figures["dip_pct"] = max(0.0, (final - lowest) / final * 100.0)
    return figures


if __name__ == "__main__":
    sys.exit(run("droop", core_at_end, measure))
