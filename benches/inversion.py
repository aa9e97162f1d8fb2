#!/usr/bin/env python3
# ==============================================================================
# inversion.py -- inversion of the PTAT pair
# ==============================================================================
import sys

from table import MeasureError, column, core_at_operating_point, run, thermal_voltage

M2_UNITS = "abcdefgh"    # the eight unit instances of M2


def measure(table):
    ut = thermal_voltage()

    def gm_ut_id(name):
        current = column(table, "id_" + name)[0]
        if current <= 0:
            raise MeasureError(f"{name} carries no drain current")
        return column(table, "gm_" + name)[0] * ut / current

    figures = {}
    figures["gm_ut_id_m1"] = gm_ut_id("m1")
    figures["gm_ut_id_m2"] = min(gm_ut_id("m2" + unit) for unit in M2_UNITS)
    figures["vds2_ut"] = column(table, "vds2")[0] / ut
    figures["vls_mv"] = column(table, "vls")[0] * 1e3
    figures["na_mv"] = column(table, "na")[0] * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(run("inversion", core_at_operating_point, measure))
