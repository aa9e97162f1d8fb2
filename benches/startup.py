#!/usr/bin/env python3
# ==============================================================================
# startup.py -- figures of the power-up bench
# ==============================================================================
import sys

from table import MeasureError, VREF_WINDOW, average, column, core_at_end, first_crossing, interpolate, run, settled, settling_time

RAMP_END = 11.0e-6       # supply ramp runs from 1 us to 11 us
R_SENSE = 51.9e3         # start-up sense resistor, eight rppd units of 25 squares


def measure(table):
    time = column(table, "time")
    end = time[-1]
    figures = {}
    vref = column(table, "vref")
    final = settled(time, vref)
    figures["vref"] = final
    figures["idd_ua"] = average(time, column(table, "idd"), end - 20e-6, end) * 1e6
    if VREF_WINDOW[0] <= final <= VREF_WINDOW[1]:
        figures["settle_us"] = settling_time(time, vref, RAMP_END, final) * 1e6

    supply = interpolate(time, column(table, "vdd"), RAMP_END)
    figures["vcp_drop"] = supply - interpolate(time, column(table, "vcp"), RAMP_END)
    na = column(table, "na")
    na_final = settled(time, na)
    figures["t_na90_us"] = first_crossing(time, na, 0.9 * na_final) * 1e6

    sense = sense_current(table)
    figures["i_sense_ua"] = settled(time, sense) * 1e6
    release = release_time(time, column(table, "vdd"), column(table, "sn"))
    figures["i_release_ua"] = interpolate(time, sense, release) * 1e6
    figures["vref_release"] = interpolate(time, vref, release)
    core = column(table, "vr1")
    figures["release_share"] = interpolate(time, core, release) / settled(time, core)
    return figures


def sense_current(table):
    """Sense-leg current, read as the drop across the sense resistor."""
    return [(top - bottom) / R_SENSE for top, bottom in zip(column(table, "sense"), column(table, "sl"))]


def gate_margin(supply, gate):
    """Kick gate above half of the instantaneous vdd, so positive means released."""
    return [node - 0.5 * top for top, node in zip(supply, gate)]


def release_time(time, supply, gate):
    """Last time at which the kick gate rises through half of vdd."""
    margin = gate_margin(supply, gate)
    armed = [index for index, value in enumerate(margin) if value < 0]
    if not armed:
        raise MeasureError("the kick gate never sat low")
    last = armed[-1]
    if last == len(time) - 1 or time[last] > time[-1] - 10e-6:
        raise MeasureError("the kick never released")
    return first_crossing(time, margin, 0.0, time[last])


if __name__ == "__main__":
    sys.exit(run("startup", core_at_end, measure))
