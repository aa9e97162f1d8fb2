#!/usr/bin/env python3
# ==============================================================================
# measure.py -- figures of the reference benches
# ==============================================================================
"""Reads the table that a bench deck wrote with wrdata and prints its figures.

Usage: measure.py BENCH [FILE]   FILE defaults to $SIGNOFF_DIR/BENCH.dat

The noise bench also reads the noise sources that its deck printed beside FILE.

A figure that cannot be computed is not printed, and the script exits non-zero,
so that a garbled or missing table never reads as a pass.
"""

import functools
import math
import os
import sys

# ------------------------------------------------------------------------------
# Design constants
# ------------------------------------------------------------------------------
R1_NOMINAL = 78.0e3      # twelve rppd units of 6.5 kOhm
I_CORE_NOMINAL = 1.0     # uA, unit current at typical
DEAD_FRACTION = 0.1      # figures are void below this share of nominal
VREF_WINDOW = (0.45, 0.60)
BAND = 0.01              # settling band, share of the final value
RAMP_END = 11.0e-6       # supply ramp runs from 1 us to 11 us
R_SENSE = 50.9e3         # start-up sense resistor, 200 squares of rppd
EN_FALL = 100.0e-6
EN_RISE = 1.2e-3
M2_UNITS = "abcdefgh"    # the eight unit instances of M2
STACK_SUPPLY = 0.9       # supply at which the OTA tail headroom is reported
BOLTZMANN_OVER_Q = 8.617333262e-5
MINSUPPLY_TOP = 0.9      # V, the output there is the reference of the band
LOW_BAND = (0.1, 10.0)   # Hz
HIGH_BAND = (10.0, 100.0e3)
SPOT_FREQUENCY = 1.0e3
NOISE_SOURCES = "noise_sources.txt"
RPPD_ELEMENT = ".nr1_"   # the r3_cmc element inside the kit's rppd subcircuit
TOTAL_TOLERANCE = 0.02   # sources against ngspice's total, share of the power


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


def core_current_ua(vr1):
    return vr1 / R1_NOMINAL * 1e6


def alive(i_core):
    return i_core >= DEAD_FRACTION * I_CORE_NOMINAL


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


# ------------------------------------------------------------------------------
# Noise helpers
# ------------------------------------------------------------------------------
def band_power(freqs, densities, low, high):
    """Integral of density squared from low to high, power law between points.

    The power law is exact for white and 1/f segments, and is the rule that
    ngspice itself integrates by.
    """
    if len(freqs) < 2 or any(f1 <= f0 for f0, f1 in zip(freqs, freqs[1:])):
        raise MeasureError("the frequencies do not rise")
    if freqs[0] <= 0:
        raise MeasureError("the sweep starts at a frequency that is not positive")
    slack = 1e-9
    if low < freqs[0] * (1 - slack) or high > freqs[-1] * (1 + slack) or high <= low:
        raise MeasureError(f"the band {low:g} to {high:g} Hz lies outside the sweep")
    total = 0.0
    for index in range(1, len(freqs)):
        f0, f1 = freqs[index - 1], freqs[index]
        p0, p1 = densities[index - 1] ** 2, densities[index] ** 2
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue
        if p0 <= 0 or p1 <= 0:
            raise MeasureError(f"the density is not positive near {f0:g} Hz")
        exponent = math.log(p1 / p0) / math.log(f1 / f0)
        at_start = p0 * (start / f0) ** exponent
        if abs(exponent + 1.0) < 1e-9:
            total += at_start * start * math.log(stop / start)
        else:
            total += at_start * start / (exponent + 1.0) * ((stop / start) ** (exponent + 1.0) - 1.0)
    return total


def read_noise_sources(path):
    """ngspice's output noise total and its sources, from 'print all' of noise2.

    Returns (total, [(name, value)]). A device also gets a line of its own,
    whose name the names of its sources extend with '_'. Those lines are
    dropped, because ngspice fills them wrongly for OSDI devices. A list keeps
    repeated names, which the PSP model prints for its two flicker sources.
    """
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    total = None
    entries = []
    for number, line in enumerate(lines, start=1):
        name, equals, text = line.rpartition(" = ")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
        if not equals or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total_"):
            entries.append((name[len("onoise_total_"):], value))
    if total is None or not entries:
        raise MeasureError(f"{path} holds no output noise total or no sources")
    names = {name for name, _ in entries}
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    return total, [(name, value) for name, value in entries if name not in devices]


def rppd_share(total, sources):
    """Share of the output noise power that the rppd resistors make."""
    power = sum(value ** 2 for _, value in sources)
    if total <= 0 or abs(power - total ** 2) > TOTAL_TOLERANCE * total ** 2:
        raise MeasureError("the noise sources do not add up to ngspice's total")
    resistors = [value for name, value in sources if RPPD_ELEMENT in name]
    if not resistors:
        raise MeasureError("no rppd noise source was found")
    share = sum(value ** 2 for value in resistors) / power
    if share <= 0:
        raise MeasureError("the rppd resistors make no noise")
    return share


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------
def startup_figures(table):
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

    sense = [(top - bottom) / R_SENSE for top, bottom in zip(column(table, "sn"), column(table, "sl"))]
    figures["i_sense_ua"] = settled(time, sense) * 1e6
    figures["i_release_ua"] = release_current(time, column(table, "vdd"), column(table, "sn"), sense) * 1e6
    return figures


def release_current(time, supply, gate, sense):
    """Sense current at the last sample where the kick gate is below half of vdd."""
    armed = [index for index, (top, node) in enumerate(zip(supply, gate)) if node < 0.5 * top]
    if not armed:
        raise MeasureError("the kick gate never sat low")
    last = armed[-1]
    if time[last] > time[-1] - 10e-6:
        raise MeasureError("the kick never released")
    return sense[last]


def enable_figures(table):
    time = column(table, "time")
    figures = {}
    idd = column(table, "idd")
    figures["idd_off1_ua"] = average(time, idd, 110e-6, 150e-6) * 1e6
    figures["idd_off2_ua"] = average(time, idd, 1.0e-3, 1.1e-3) * 1e6
    vref = column(table, "vref")
    figures["vref_off_mv"] = average(time, vref, 1.0e-3, 1.1e-3) * 1e3
    final = settled(time, vref)
    figures["vref_on"] = final
    figures["settle_on_us"] = settling_time(time, vref, EN_RISE, final) * 1e6
    return figures


def temp_figures(table):
    temps = column(table, "temp-sweep")
    if min(temps) > -40 or max(temps) < 85:
        raise MeasureError("the sweep does not reach -40 and 85 C")
    figures = {}
    vref = column(table, "vref")
    figures["tc_ppm"] = box_drift_ppm(vref, max(temps) - min(temps))
    figures["vr1_mv"] = interpolate(temps, column(table, "vr1"), 27.0) * 1e3
    figures["vref_27"] = interpolate(temps, vref, 27.0)
    return figures


def line_figures(table):
    supplies = column(table, "vsupply")
    if min(supplies) > 0.9 or max(supplies) < 1.32:
        raise MeasureError("the sweep does not reach 0.9 and 1.32 V")
    figures = {}
    vref = column(table, "vref")
    span = max(supplies) - min(supplies)
    figures["reg_pct_per_v"] = box_drift_ppm(vref, span) * 1e-4
    return figures


def psrr_figures(table):
    freqs = column(table, "frequency")
    figures = {}
    response = log_interpolate(freqs, complex_column(table, "vref"), 1e3)
    figures["psrr_db"] = -20.0 * math.log10(abs(response))
    return figures


def loop_figures(table):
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


def ota_figures(table):
    freqs = column(table, "frequency")
    figures = {}
    gains = complex_column(table, "gain")
    figures["a_1khz"] = abs(log_interpolate(freqs, gains, 1e3))
    figures["ugf_khz"] = unity_crossing(freqs, gains) * 1e-3
    return figures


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


def inversion_figures(table):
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
    return figures


def stack_figures(table):
    supplies = column(table, "vsupply")
    margins = [vsd - vsat for vsd, vsat in zip(column(table, "tail_vsd"), column(table, "tail_vsat"))]
    figures = {}
    figures["stack_margin_mv"] = interpolate(supplies, margins, STACK_SUPPLY) * 1e3
    figures["stack_supply_min"] = zero_crossing(supplies, margins)
    return figures


def zero_crossing(xs, ys):
    """x at which y first falls through zero, walking from the largest x down."""
    pairs = sorted(zip(xs, ys), reverse=True)
    if pairs[0][1] <= 0:
        raise MeasureError("the margin is not positive at the top of the sweep")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if y1 <= 0 < y0:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    raise MeasureError("the margin never falls through zero in the sweep")


def droop_figures(table):
    time = column(table, "time")
    figures = {}
    vref = column(table, "vref")
    final = settled(time, vref)
    lowest = min(v for t, v in zip(time, vref) if t >= DROOP_START)
    figures["dip_pct"] = max(0.0, (final - lowest) / final * 100.0)
    return figures


DROOP_START = 150.0e-6   # supply falls from 1.32 V to 0.9 V over 150 to 160 us


def minsupply_figures(table):
    supplies, vref = column(table, "vsupply"), column(table, "vref")
    if max(supplies) < MINSUPPLY_TOP - 1e-9:
        raise MeasureError(f"the sweep does not reach {MINSUPPLY_TOP:g} V")
    reference = interpolate(supplies, vref, MINSUPPLY_TOP)
    figures = {}
    figures["vref_0v9"] = reference
    figures["vdd_min_v"] = band_exit(supplies, vref, MINSUPPLY_TOP, reference)
    return figures


def band_exit(supplies, values, top, reference, band=BAND):
    """Highest supply below top at which values leave the band around reference.

    The walk runs down from top, stops at the first point outside the band and
    interpolates the edge that it crossed.
    """
    limit = abs(reference) * band
    pairs = [(top, reference)]
    pairs += sorted(((s, v) for s, v in zip(supplies, values) if s < top), key=lambda pair: -pair[0])
    for (s0, v0), (s1, v1) in zip(pairs, pairs[1:]):
        if abs(v1 - reference) > limit:
            edge = reference + math.copysign(limit, v1 - reference)
            return s0 + (s1 - s0) * (edge - v0) / (v1 - v0)
    raise MeasureError("the output never leaves the band in the sweep")


def noise_figures(table, folder):
    freqs, density = column(table, "frequency"), column(table, "onoise")
    figures = {}
    figures["noise_lf_uv"] = math.sqrt(band_power(freqs, density, *LOW_BAND)) * 1e6
    high_power = band_power(freqs, density, *HIGH_BAND)
    figures["noise_hf_uv"] = math.sqrt(high_power) * 1e6
    figures["noise_1k_nv"] = log_interpolate(freqs, density, SPOT_FREQUENCY) * 1e9

    # The sources come from their own run over the high band, so its total
    # must match the spectrum's.
    total, sources = read_noise_sources(os.path.join(folder, NOISE_SOURCES))
    if abs(total ** 2 - high_power) > TOTAL_TOLERANCE * high_power:
        raise MeasureError("the noise sources and the spectrum disagree on the high band")
    figures["rppd_share_pct"] = rppd_share(total, sources) * 100.0
    return figures


# ------------------------------------------------------------------------------
# Core current of each kind of run
# ------------------------------------------------------------------------------
def core_at_end(table):
    return core_current_ua(settled(column(table, "time"), column(table, "vr1")))


def core_before_and_after_enable(table):
    time, vr1 = column(table, "time"), column(table, "vr1")
    before = core_current_ua(average(time, vr1, EN_FALL - 5e-6, EN_FALL))
    return min(before, core_at_end(table))


def core_over_sweep(table):
    return min(core_current_ua(value) for value in column(table, "vr1"))


def core_at_operating_point(table):
    return core_current_ua(column(table, "vr1")[0])


def core_at_supply(table, supply):
    return core_current_ua(interpolate(column(table, "vsupply"), column(table, "vr1"), supply))


BENCHES = {
    "startup": (core_at_end, startup_figures),
    "enable": (core_before_and_after_enable, enable_figures),
    "temp": (core_over_sweep, temp_figures),
    "line": (core_over_sweep, line_figures),
    "psrr": (core_at_operating_point, psrr_figures),
    "loop": (core_at_operating_point, loop_figures),
    "ota": (core_at_operating_point, ota_figures),
    "droop": (core_at_end, droop_figures),
    "inversion": (core_at_operating_point, inversion_figures),
    "stack": (functools.partial(core_at_supply, supply=STACK_SUPPLY), stack_figures),
    "minsupply": (functools.partial(core_at_supply, supply=MINSUPPLY_TOP), minsupply_figures),
    "noise": (core_at_operating_point, noise_figures),
}

# benches whose figures also read other files of their run folder
READS_FOLDER = {"noise"}


def bench_figures(bench, table, folder="."):
    """The core current, and every other figure only while the core is alive."""
    core, figures_of = BENCHES[bench]
    figures = {"i_core_ua": core(table)}
    if alive(figures["i_core_ua"]):
        if bench in READS_FOLDER:
            figures.update(figures_of(table, folder))
        else:
            figures.update(figures_of(table))
    return figures


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FILE]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, bench + ".dat")
    try:
        figures = bench_figures(bench, read_table(path), os.path.dirname(path) or ".")
    except MeasureError as error:
        print(f"measure.py: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
