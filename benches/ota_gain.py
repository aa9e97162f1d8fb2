#!/usr/bin/env python3
# ==============================================================================
# ota_gain.py -- figures of the stand-alone OTA bench
# ==============================================================================
import sys

import ota
from table import DEAD_FRACTION, column, run

OTA_CURRENT_NOMINAL = 2.5   # uA, bias branch, tail and second stage at typical


def loop_current(table):
    """Current of the mirror leg into the M1 copy, in uA, which the loop sets to the bias current."""
    return column(table, "iloop")[0] * 1e6


def measure(table):
    figures = {"i_ota_ua": column(table, "iota")[0] * 1e6, "vout": column(table, "vout")[0]}
    if figures["i_ota_ua"] < DEAD_FRACTION * OTA_CURRENT_NOMINAL:
        return figures
    figures.update(ota.measure(table))
    return figures


if __name__ == "__main__":
    sys.exit(run("ota_gain", loop_current, measure))
