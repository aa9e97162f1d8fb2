#!/usr/bin/env python3
# ==============================================================================
# loop.py -- figures of the loop-gain bench
# ==============================================================================
import math
import sys

from table import MeasureError, column, complex_column, core_at_operating_point, log_interpolate, run, unity_crossing


def tian_loop_gain(va_v, vb_v, ip_i):
    """Loop gain from the two runs of a Tian probe (Middlebrook's double injection).

    The probe source runs from the driving side a to the driven side b, and the
    current run injects 1 A into b. va_v, vb_v: node voltages of the voltage run;
    ip_i: probe current from a to b in the current run.
    """
    if vb_v == 0 or ip_i == -1:
        raise MeasureError("degenerate probe data")
    voltage_ratio = -va_v / vb_v
    current_ratio = -ip_i / (1.0 + ip_i)
    denominator = voltage_ratio + current_ratio + 2.0
    if denominator == 0:
        raise MeasureError("degenerate probe data")
    return (voltage_ratio * current_ratio - 1.0) / denominator


def unwrapped_phase(values):
    """Phase in degrees, unwrapped along the sweep from its first point."""
    phases = []
    for value in values:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if phases:
            while phase - phases[-1] > 180.0:
                phase -= 360.0
            while phase - phases[-1] < -180.0:
                phase += 360.0
        phases.append(phase)
    return phases


def phase_margin(freqs, loop_gains):
    """Phase margin in degrees at the unity crossing, and the crossover frequency."""
    if abs(loop_gains[0]) <= 1.0:
        raise MeasureError("the loop gain starts below unity")
    if loop_gains[0].real <= 0:
        raise MeasureError("the loop gain is not negative feedback at the first point")
    crossover = unity_crossing(freqs, loop_gains)
    phase = log_interpolate(freqs, unwrapped_phase(loop_gains), crossover)
    return 180.0 + phase, crossover


def measure(table):
    freqs = column(table, "frequency")
    figures = {}
    gains = [tian_loop_gain(*values) for values in zip(
        complex_column(table, "va_v"), complex_column(table, "vb_v"),
        complex_column(table, "ip_i"))]
    margin, crossover = phase_margin(freqs, gains)
    figures["pm_deg"] = margin
    figures["fc_khz"] = crossover * 1e-3
    figures["t_dc_db"] = 20.0 * math.log10(abs(gains[0]))
    return figures


if __name__ == "__main__":
    sys.exit(run("loop", core_at_operating_point, measure))
