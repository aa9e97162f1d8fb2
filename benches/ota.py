#!/usr/bin/env python3
# ==============================================================================
# ota.py -- figures of the OTA open-loop bench
# ==============================================================================
import sys

from table import column, complex_column, core_at_operating_point, log_interpolate, run, unity_crossing


def measure(table):
    freqs = column(table, "frequency")
    figures = {}
    gains = complex_column(table, "gain")
    figures["a_1khz"] = abs(log_interpolate(freqs, gains, 1e3))
    figures["ugf_khz"] = unity_crossing(freqs, gains) * 1e-3
    return figures


if __name__ == "__main__":
    sys.exit(run("ota", core_at_operating_point, measure))
