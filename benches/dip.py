#!/usr/bin/env python3
# ==============================================================================
# dip.py -- figures of the supply dip bench
# ==============================================================================
import sys

from table import BAND, MeasureError, average, column, core_at_end, interpolate, run, settled, settling_time

DIP_START = 100.0e-6     # supply starts to fall
DIP_END = 310.0e-6       # supply starts to return, and is back at 320 us


def measure(table):
    time = column(table, "time")
    vref = column(table, "vref")
    before = average(time, vref, DIP_START - 10e-6, DIP_START)
    final = settled(time, vref)
    if abs(final - before) > BAND * before:
        raise MeasureError(f"vref settled at {final:.4f} V after the dip against {before:.4f} V before it")
    core = column(table, "vr1")
    lowest = min(value for t, value in zip(time, core) if DIP_START <= t <= DIP_END)
    return {
        "vref_before": before,
        "vref_held": interpolate(time, vref, DIP_END),
        "core_share_dip": lowest / settled(time, core),
        "restart_us": settling_time(time, vref, DIP_END, final) * 1e6,
    }


if __name__ == "__main__":
    sys.exit(run("dip", core_at_end, measure))
