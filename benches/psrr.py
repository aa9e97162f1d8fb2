#!/usr/bin/env python3
# ==============================================================================
# psrr.py -- figures of the supply rejection bench
# ==============================================================================
import math
import sys

from table import column, complex_column, core_at_operating_point, log_interpolate, run


def measure(table):
    freqs = column(table, "frequency")
    figures = {}
    response = log_interpolate(freqs, complex_column(table, "vref"), 1e3)
    figures["psrr_db"] = -20.0 * math.log10(abs(response))
    return figures


if __name__ == "__main__":
    sys.exit(run("psrr", core_at_operating_point, measure))
