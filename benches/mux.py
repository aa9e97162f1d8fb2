#!/usr/bin/env python3
# ==============================================================================
# mux.py -- on-resistance and leakage shift of the tap mux
# ==============================================================================
import sys

from table import MeasureError, column, complex_column, core_at_operating_point, run

PROBE_CURRENT = 1.0      # A, AC magnitude of the test current into vref


def measure(table):
    vref = complex_column(table, "vref")[0]
    tap = complex_column(table, "tap")[0]

    # The test current flows from vref through both switches into the tap.
    drop = vref - tap
    if drop.real <= 0:
        raise MeasureError("vref does not sit above its tap under the test current")
    ron = abs(drop) / PROBE_CURRENT

    shift = column(table, "shift")[0]
    figures = {}
    figures["ron_kohm"] = ron * 1e-3
    figures["leak_uv"] = shift * 1e6
    figures["leak_pa"] = shift / ron * 1e12
    return figures


if __name__ == "__main__":
    sys.exit(run("mux", core_at_operating_point, measure))
