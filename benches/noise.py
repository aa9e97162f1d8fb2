#!/usr/bin/env python3
# ==============================================================================
# noise.py -- integrated output noise
# ==============================================================================
import math
import os
import sys

from table import MeasureError, column, core_at_operating_point, log_interpolate, run

LOW_BAND = (0.1, 10.0)   # Hz
HIGH_BAND = (10.0, 100.0e3)
SPOT_FREQUENCY = 1.0e3
NOISE_SOURCES = "noise_sources.txt"
RPPD_ELEMENT = ".nr1_"   # the r3_cmc element inside the kit's rppd subcircuit
TOTAL_TOLERANCE = 0.02   # sources against ngspice's total, share of the power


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


def measure(table, folder):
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


if __name__ == "__main__":
    sys.exit(run("noise", core_at_operating_point, measure, reads_folder=True))
