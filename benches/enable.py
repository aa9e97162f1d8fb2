#!/usr/bin/env python3
# ==============================================================================
# enable.py -- figures of the enable bench
# ==============================================================================
import sys

from table import average, column, core_at_end, core_current_ua, first_crossing, run, settled, settling_time

EN_FALL = 100.0e-6
EN_RISE = 1.2e-3
OFF_LEVEL = 10e-3        # vref counts as off below 10 mV


def core_before_and_after_enable(table):
    time, vr1 = column(table, "time"), column(table, "vr1")
    before = core_current_ua(average(time, vr1, EN_FALL - 5e-6, EN_FALL))
    return min(before, core_at_end(table))


def measure(table):
    time = column(table, "time")
    figures = {}
    idd = column(table, "idd")
    figures["idd_off1_ua"] = average(time, idd, 110e-6, 150e-6) * 1e6
    figures["idd_off2_ua"] = average(time, idd, 1.0e-3, 1.1e-3) * 1e6
    vref = column(table, "vref")
    figures["vref_off_mv"] = average(time, vref, 1.0e-3, 1.1e-3) * 1e3

    # fall below 10 mV while en is low, as the rising crossing of -vref
    low = [(t, -value) for t, value in zip(time, vref) if t < EN_RISE]
    falls_below = first_crossing([t for t, _ in low], [value for _, value in low], -OFF_LEVEL, EN_FALL)
    figures["off_us"] = (falls_below - EN_FALL) * 1e6
    final = settled(time, vref)
    figures["vref_on"] = final
    figures["settle_on_us"] = settling_time(time, vref, EN_RISE, final) * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(run("enable", core_before_and_after_enable, measure))
