# ==============================================================================
# table.py -- bench table reader and shared figure helpers
# ==============================================================================
"""Reads the table that a bench deck wrote with wrdata, and runs a bench's
figure function on it (see run).

A figure that cannot be computed is not printed, and the script exits non-zero,
so that a garbled or missing table never reads as a pass.
"""

import math
import os
import sys

# ------------------------------------------------------------------------------
# Design constants
# ------------------------------------------------------------------------------
R1_NOMINAL = 65.0e3      # ten rppd units of 6.5 kOhm
I_CORE_NOMINAL = 1.0     # uA, unit current at typical
DEAD_FRACTION = 0.1      # figures are void below this share of nominal
VREF_WINDOW = (0.45, 0.60)
BAND = 0.01              # settling band, share of the final value
BOLTZMANN_OVER_Q = 8.617333262e-5


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table input
# ------------------------------------------------------------------------------
def read_table(path):
    """Return {name: [values]} from a wrdata file written with wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    names = lines[0]
    table = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {' '.join(fields)!r}")
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {value}")
            table[name].append(value)
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name!r}")
    return table[name]



# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def interpolate(xs, ys, x):
    """Linear interpolation of y at x, on an ascending or descending sweep."""
    if len(xs) > 1 and xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if not xs or x < xs[0] or x > xs[-1]:
        raise MeasureError(f"{x:g} lies outside the sweep")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1 = xs[index - 1], xs[index]
            y0, y1 = ys[index - 1], ys[index]
            if x1 == x0:
                return y1
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def average(times, values, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's steps."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def settled(times, values, span=5e-6):
    """Average over the last span of a run."""
    return average(times, values, times[-1] - span, times[-1])


def settling_time(times, values, start, final, band=BAND):
    """Time from start to the last return into a band around final, never negative."""
    limit = abs(final) * band
    last_exit = start
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if abs(values[index - 1] - final) > limit or abs(values[index] - final) > limit:
            last_exit = times[index]
    return max(0.0, last_exit - start)


def first_crossing(times, values, level, start=0.0):
    """First time after start at which values rise through level."""
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if values[index - 1] < level <= values[index]:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = times[index - 1], times[index]
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise MeasureError(f"the signal never rises through {level:g}")


def box_drift_ppm(values, span):
    """Box method: (max - min) / (mean x span), in ppm per unit of span."""
    mean = sum(values) / len(values)
    if mean <= 0:
        raise MeasureError("mean output is not positive")
    return (max(values) - min(values)) / (mean * span) * 1e6



# ------------------------------------------------------------------------------
# Small-signal helpers
# ------------------------------------------------------------------------------
def complex_column(table, name):
    return [complex(re, im) for re, im in zip(column(table, name + "_re"), column(table, name + "_im"))]


def log_interpolate(freqs, values, f):
    """Interpolate a response at f on a log-frequency axis."""
    for index in range(1, len(freqs)):
        if freqs[index - 1] <= f <= freqs[index]:
            x0, x1 = math.log(freqs[index - 1]), math.log(freqs[index])
            share = (math.log(f) - x0) / (x1 - x0)
            return values[index - 1] + (values[index] - values[index - 1]) * share
    raise MeasureError(f"{f:g} Hz lies outside the sweep")


def unity_crossing(freqs, gains):
    """Frequency at which |gain| falls through 1, log-interpolated."""
    for index in range(1, len(freqs)):
        g0, g1 = abs(gains[index - 1]), abs(gains[index])
        if g0 >= 1.0 > g1:
            x0, x1 = math.log(freqs[index - 1]), math.log(freqs[index])
            share = math.log(g0) / (math.log(g0) - math.log(g1))
            return math.exp(x0 + share * (x1 - x0))
    raise MeasureError("the gain never falls through unity")



# ------------------------------------------------------------------------------
# Core current of each kind of run
# ------------------------------------------------------------------------------
def core_current_ua(vr1):
    return vr1 / R1_NOMINAL * 1e6


def alive(i_core):
    return i_core >= DEAD_FRACTION * I_CORE_NOMINAL


def core_at_end(table):
    return core_current_ua(settled(column(table, "time"), column(table, "vr1")))


def core_over_sweep(table):
    return min(core_current_ua(value) for value in column(table, "vr1"))


def core_at_operating_point(table):
    return core_current_ua(column(table, "vr1")[0])


def core_at_supply(table, supply):
    return core_current_ua(interpolate(column(table, "vsupply"), column(table, "vr1"), supply))


def thermal_voltage():
    """kT/q at the corner's temperature, which signoff passes as SIGNOFF_TEMP."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP {text!r} is not a number")
    if not -273.15 < celsius < 500:
        raise MeasureError(f"SIGNOFF_TEMP {celsius:g} C is out of range")
    return BOLTZMANN_OVER_Q * (celsius + 273.15)



# ------------------------------------------------------------------------------
# Entry point of a bench script
# ------------------------------------------------------------------------------
def run(bench, core, figures_of, argv=None, reads_folder=False):
    """Prints the core current and, while the core is alive, the bench's figures.

    The table is $SIGNOFF_DIR/BENCH.dat, or the one file named on the command
    line. A bench whose figures read other files of its run folder sets
    reads_folder, and figures_of then takes the folder as well.
    """
    argv = sys.argv if argv is None else argv
    name = os.path.basename(argv[0]) if argv else bench
    if len(argv) > 2:
        print(f"usage: {name} [FILE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, bench + ".dat")
    try:
        table = read_table(path)
        figures = {"i_core_ua": core(table)}
        if alive(figures["i_core_ua"]):
            if reads_folder:
                figures.update(figures_of(table, os.path.dirname(path) or "."))
            else:
                figures.update(figures_of(table))
    except MeasureError as error:
        print(f"{name}: {bench}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
