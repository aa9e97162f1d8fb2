#!/usr/bin/env python3
# ==============================================================================
# curves.py -- datasheet curves from the bench runs
# ==============================================================================
"""Generates the datasheet curves in doc/figures/ from signoff bench runs.
Every PNG listed in CURVES below is written by this script.

Usage: curves.py [--only CURVE,...] [--schematic]

Each bench runs once a corner through `signoff sim`, which simulates the drawn
and extracted core unless --schematic is given, and the curve is read from the
table that the deck wrote. Each PNG names this script, the commit and the
source of its data in a footnote and in its text chunks. The layout picture,
core_layout.png, is drawn by layout/plot.py (make figures runs both).
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from table import (  # noqa: E402
    MeasureError, alive, box_drift_ppm, column, complex_column, read_table)

# ------------------------------------------------------------------------------
# Runs and figures
# ------------------------------------------------------------------------------
CONFIG = "signoff/vref.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
FIGURES = "doc/figures"
LOGS = "build/curves"
LAYOUT = "build/layout/core.gds"
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
DRIFT_SUPPLY = 0.9       # supply of the drift row

# curve      bench      picture
CURVES = {
    "temp":    ("temp",    "vref_temp.png"),
    "line":    ("line",    "vref_line.png"),
    "psrr":    ("psrr",    "psrr.png"),
    "loop":    ("loop",    "loop_gain.png"),
    "startup": ("startup", "startup.png"),
    "noise":   ("noise",   "noise_density.png"),
    "model":   ("model",   "model_error.png"),
    "trim":    ("trim",    "vref_trim.png"),
}

# The startup bench also runs the 30-sample mismatch rows, which take minutes
# and have no part in the curve, so --samples 0 leaves them out.
OPTIONS = {"startup": ["--samples", "0"], "trim": ["--samples", "0"]}

# The drift rows run the temp bench at 0.9 V and 0.8 V, each in its own folder.
RUN_FOLDERS = {"temp": f"{{corner}}_vdd_{DRIFT_SUPPLY:g}", "trim": f"{{corner}}_vdd_{DRIFT_SUPPLY:g}"}

# tables of a run, the first one is the curve's own
TABLES = {"trim": ("untrimmed", "trimmed")}

HEADER = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C(?:, res (\w+))?")
CORE_CURRENT = re.compile(r"i_core_ua=([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)(?![\d.])")


class CurveError(Exception):
    pass


class Run:
    def __init__(self, tables, process, supply, temperature, passives, source):
        self.tables = tables
        self.table = next(iter(tables.values()))
        self.process = process
        self.supply = supply
        self.temperature = temperature
        self.passives = passives
        self.source = source


# ------------------------------------------------------------------------------
# Checks before any run
# ------------------------------------------------------------------------------
def load_pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise CurveError(f"matplotlib is not installed for {sys.executable}; run the script with a "
                         "Python that has matplotlib and numpy (make figures PYTHON=...)")
    return pyplot


def listed_benches():
    path = os.path.join(ROOT, CONFIG)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"cannot read {CONFIG}: {error}")
    return {bench["name"]: bench.get("deck") or bench.get("command") for bench in config.get("bench", [])}


def check_benches(curves):
    benches = listed_benches()
    for curve in curves:
        bench = CURVES[curve][0]
        if bench not in benches:
            raise CurveError(f"the {curve} curve needs the {bench} bench, which {CONFIG} does not list; "
                             f"leave the curve out with --only")
        deck = benches[bench]
        if deck and deck.startswith("python3 "):
            deck = deck.split()[1]
        if not deck or not os.path.isfile(os.path.join(ROOT, deck)):
            raise CurveError(f"the {bench} bench's deck or script {deck} is missing")


def check_tools(schematic):
    if shutil.which("signoff") is None:
        raise CurveError("signoff is not on the PATH")
    if not schematic and not os.path.isfile(os.path.join(ROOT, LAYOUT)):
        raise CurveError(f"{LAYOUT} is missing; run make layout first")


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CurveError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def commit_label():
    """Short commit, marked when files other than the figures differ from it."""
    head = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--", ".", f":(exclude){FIGURES}")
    return f"{head} with uncommitted changes" if changed else head


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------
def command_header(path):
    """Process, supply, temperature and passives from a command bench's header.spice."""
    found = {}
    patterns = {"process": r"^\.lib \S*cornerMOSlv\.lib mos_(\w+)", "passives": r"^\.lib \S*cornerRES\.lib res_(\w+)",
                "temperature": r"^\.temp (\S+)", "supply": r"^\.param vdd=(\S+)"}
    try:
        with open(path) as handle:
            for line in handle:
                for key, pattern in patterns.items():
                    match = re.match(pattern, line.strip())
                    if match:
                        found[key] = match.group(1)
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}")
    if len(found) != len(patterns):
        raise CurveError(f"{path}: no {', '.join(sorted(set(patterns) - set(found)))}")
    return found["process"], float(found["supply"]), float(found["temperature"]), found["passives"]


def run_header(folder):
    """Process, supply, temperature and passives from the first line of run.sp."""
    if os.path.isfile(os.path.join(folder, "header.spice")):
        return command_header(os.path.join(folder, "header.spice"))
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}")
    match = HEADER.match(first)
    if not match:
        raise CurveError(f"{path}: unread corner line {first.strip()!r}")
    process, supply, temperature, passives = match.groups()
    return process, float(supply), float(temperature), passives or "typ"


def netlist_source(spec_folder):
    """'extracted core, schematic ota and startup' from the netlists signoff wrote."""
    folder = os.path.join(os.path.dirname(spec_folder), "netlists")
    if not os.path.isdir(folder):
        raise CurveError(f"{folder} is missing")
    extracted, schematic = [], []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            schematic.append(name[: -len(".schematic.spice")])
        elif name.endswith(".spice"):
            extracted.append(name[: -len(".spice")])
    if "core" not in extracted + schematic:
        raise CurveError(f"{folder} holds no netlist of the core")
    parts = []
    if extracted:
        parts.append("extracted " + spoken_list(extracted))
    if schematic:
        parts.append("schematic " + spoken_list(schematic))
    return ", ".join(parts)


def spoken_list(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def simulate(bench, corner, schematic):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + OPTIONS.get(bench, [])
    if schematic:
        command.append("--schematic")
    text = " ".join(command)
    print(f"$ {text}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    os.makedirs(os.path.join(ROOT, LOGS), exist_ok=True)
    log = os.path.join(LOGS, f"{bench}_{corner}.log")
    with open(os.path.join(ROOT, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CurveError(f"{text} exited with {result.returncode}, see {log}")
    # Every bench prints the core current of each run, and a dead core voids the curve.
    currents = []
    for line in result.stdout.splitlines():
        if re.match(rf"{bench} {corner}[ :]", line) and "mismatch" not in line:
            print(f"  {line}")
            currents += [float(value) for value in CORE_CURRENT.findall(line)]
    if not currents:
        raise CurveError(f"{text} printed no core current, see {log}")
    if not all(alive(current) for current in currents):
        raise CurveError(f"{text}: the core carries {min(currents):.3g} uA, it did not start")

    match = re.search(r"runs in (\S+)", result.stdout)
    if not match:
        raise CurveError(f"{text} did not name its run folder, see {log}")
    spec_folder = os.path.join(ROOT, match.group(1))
    folder = os.path.join(spec_folder, bench, RUN_FOLDERS.get(bench, "{corner}").format(corner=corner))
    tables = {}
    for name in TABLES.get(bench, (bench,)):
        try:
            tables[name] = read_table(os.path.join(folder, name + ".dat"))
        except MeasureError as error:
            raise CurveError(f"{bench} at {corner}: {error}")
    return Run(tables, *run_header(folder), netlist_source(spec_folder))


def simulate_corners(bench, schematic):
    runs = {corner: simulate(bench, corner, schematic) for corner in CORNERS}
    sources = {run.source for run in runs.values()}
    if len(sources) != 1:
        raise CurveError(f"the {bench} runs simulated different netlists: {sorted(sources)}")
    return runs


# ------------------------------------------------------------------------------
# Figure frame
# ------------------------------------------------------------------------------
def new_figure(pyplot, rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def save(pyplot, figure, curve, title, runs, commit):
    bench, picture = CURVES[curve]
    source = next(iter(runs.values())).source
    command = f"signoff sim {CONFIG} {bench} --corner CORNER"
    if OPTIONS.get(bench):
        command += " " + " ".join(OPTIONS[bench])
    note = (f"Generated by doc/curves.py at commit {commit}. Data: {source}.\n"
            f"Runs: {command}, once for each corner.")
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, note, fontsize=6, color="dimgray", linespacing=1.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = os.path.join(ROOT, FIGURES, picture)
    metadata = {"Title": title, "Software": "doc/curves.py", "Source": source,
                "Comment": f"commit {commit}, {command} for CORNER in {', '.join(CORNERS)}"}
    figure.savefig(path, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def corner_label(corner, run, supply=True, temperature=True):
    parts = [run.process]
    if supply:
        parts.append(f"{run.supply:g} V")
    if temperature:
        parts.append(f"{run.temperature:g} C")
    parts.append(f"passives {run.passives}")
    return f"{corner} ({', '.join(parts)})"


def finish_axes(axes, xlabel, ylabel, log_x=False, headroom=0.0):
    if log_x:
        axes.set_xscale("log")
    if headroom:
        bottom, top = axes.get_ylim()
        axes.set_ylim(bottom, top + headroom * (top - bottom))
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right" if headroom else "best")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def plot_temp(pyplot, runs, commit):
    figure, (axes,) = new_figure(pyplot)
    for corner, run in runs.items():
        if run.supply != DRIFT_SUPPLY:
            raise CurveError(f"the temp run at {corner} ran at {run.supply:g} V, not {DRIFT_SUPPLY:g} V")
        temps = column(run.table, "temp-sweep")
        vref = column(run.table, "vref")
        drift = box_drift_ppm(vref, max(temps) - min(temps))
        label = f"{corner_label(corner, run, supply=False, temperature=False)}, {drift:.0f} ppm/C"
        axes.plot(temps, [value * 1e3 for value in vref], color=COLOURS[corner], label=label)
    finish_axes(axes, "Temperature (C)", "vref (mV)", headroom=0.3)
    save(pyplot, figure, "temp", f"Output voltage against temperature, VDD {DRIFT_SUPPLY:g} V", runs, commit)


def plot_line(pyplot, runs, commit):
    figure, (axes,) = new_figure(pyplot)
    for corner, run in runs.items():
        supply = column(run.table, "vsupply")
        vref = column(run.table, "vref")
        regulation = box_drift_ppm(vref, max(supply) - min(supply)) * 1e-4
        label = f"{corner_label(corner, run, supply=False)}, {regulation:.2f} %/V"
        axes.plot(supply, [value * 1e3 for value in vref], color=COLOURS[corner], label=label)
    finish_axes(axes, "Supply (V)", "vref (mV)", headroom=0.3)
    save(pyplot, figure, "line", "Output voltage against supply", runs, commit)


def plot_psrr(pyplot, runs, commit):
    figure, (axes,) = new_figure(pyplot)
    for corner, run in runs.items():
        freqs = column(run.table, "frequency")
        rejection = [-20.0 * math.log10(abs(value)) for value in complex_column(run.table, "vref")]
        axes.plot(freqs, rejection, color=COLOURS[corner], label=corner_label(corner, run))
    finish_axes(axes, "Frequency (Hz)", "Supply rejection (dB)", log_x=True)
    save(pyplot, figure, "psrr", "Supply rejection, 10 pF load", runs, commit)


def plot_loop(pyplot, runs, commit):
    figure, (magnitude, phase) = new_figure(pyplot, rows=2)
    for corner, run in runs.items():
        freqs = column(run.table, "frequency")
        gains = [loop.tian_loop_gain(*values) for values in zip(
            complex_column(run.table, "va_v"), complex_column(run.table, "vb_v"),
            complex_column(run.table, "ip_i"))]
        margin, crossover = loop.phase_margin(freqs, gains)
        label = f"{corner_label(corner, run)}, PM {margin:.0f} deg at {crossover * 1e-3:.0f} kHz"
        magnitude.plot(freqs, [20.0 * math.log10(abs(gain)) for gain in gains], color=COLOURS[corner], label=label)
        phase.plot(freqs, loop.unwrapped_phase(gains), color=COLOURS[corner], label=corner)
    magnitude.axhline(0.0, color="gray", linewidth=0.6)
    phase.axhline(-180.0, color="gray", linewidth=0.6)
    magnitude.set_xscale("log")
    magnitude.set_ylabel("|T| (dB)")
    magnitude.grid(True, which="major", linewidth=0.3)
    magnitude.legend(fontsize=6)
    phase.set_xscale("log")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylabel("Phase of T (deg)")
    phase.grid(True, which="major", linewidth=0.3)
    save(pyplot, figure, "loop", "OTA loop gain, Tian probe in vgp", runs, commit)


def plot_startup(pyplot, runs, commit):
    figure, (axes,) = new_figure(pyplot)
    for corner, run in runs.items():
        time = [value * 1e6 for value in column(run.table, "time")]
        axes.plot(time, column(run.table, "vdd"), color=COLOURS[corner], linestyle="--", linewidth=0.8)
        axes.plot(time, column(run.table, "vref"), color=COLOURS[corner], label=corner_label(corner, run))
    finish_axes(axes, "Time (us)", "vdd dashed, vref solid (V)", headroom=0.35)
    save(pyplot, figure, "startup", "Power-up from a 10 us supply ramp, en tied to vdd", runs, commit)


def plot_noise(pyplot, runs, commit):
    figure, (axes,) = new_figure(pyplot)
    for corner, run in runs.items():
        freqs = column(run.table, "frequency")
        density = [value * 1e9 for value in column(run.table, "onoise")]
        axes.plot(freqs, density, color=COLOURS[corner], label=corner_label(corner, run))
    axes.set_yscale("log")
    finish_axes(axes, "Frequency (Hz)", "Output noise (nV/sqrt(Hz))", log_x=True)
    save(pyplot, figure, "noise", "Output noise density, 10 pF load", runs, commit)


def plot_model(pyplot, runs, commit):
    figure, (axes,) = new_figure(pyplot)
    for corner, run in runs.items():
        temps = column(run.table, "temp")
        errors = [(model - transistors) * 1e3 for model, transistors in
                  zip(column(run.table, "model"), column(run.table, "transistors"))]
        label = f"{corner_label(corner, run)}, largest {max(abs(e) for e in errors):.2f} mV"
        axes.plot(temps, errors, color=COLOURS[corner], marker=".", label=label)
    axes.axhline(0.0, color="gray", linewidth=0.6)
    finish_axes(axes, "Temperature (C)", "Model minus transistors (mV)", headroom=0.3)
    save(pyplot, figure, "model", "Real-number model against the transistors", runs, commit)


def plot_trim(pyplot, runs, commit):
    figure, (axes,) = new_figure(pyplot)
    for corner, run in runs.items():
        if abs(run.supply - DRIFT_SUPPLY) > 1e-9:
            raise CurveError(f"the trim run at {corner} ran at {run.supply:g} V, not {DRIFT_SUPPLY:g} V")
        for name, style in (("untrimmed", "--"), ("trimmed", "-")):
            table = run.tables[name]
            temps = column(table, "temp-sweep")
            vref = column(table, "vref")
            drift = box_drift_ppm(vref, max(temps) - min(temps))
            label = f"{corner_label(corner, run, supply=False, temperature=False)}, {name}, {drift:.0f} ppm/C"
            axes.plot(temps, [value * 1e3 for value in vref], color=COLOURS[corner], linestyle=style, label=label)
    finish_axes(axes, "Temperature (C)", "vref (mV)", headroom=0.5)
    save(pyplot, figure, "trim", f"Output voltage against temperature at code 0 and trimmed, VDD {DRIFT_SUPPLY:g} V",
         runs, commit)


PLOTS = {"trim": plot_trim, "model": plot_model, "temp": plot_temp, "line": plot_line, "psrr": plot_psrr,
         "loop": plot_loop, "startup": plot_startup, "noise": plot_noise}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def selected_curves(text):
    if text is None:
        return list(CURVES)
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in CURVES]
    if unknown or not names:
        raise CurveError(f"unknown curve {', '.join(unknown) or '(none)'}; the curves are {', '.join(CURVES)}")
    return [name for name in CURVES if name in names]


def main(argv):
    parser = argparse.ArgumentParser(prog="curves.py", description="Datasheet curves from the bench runs.")
    parser.add_argument("--only", help=f"comma-separated curves out of {','.join(CURVES)}")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic core")
    options = parser.parse_args(argv[1:])
    try:
        curves = selected_curves(options.only)
        pyplot = load_pyplot()
        check_benches(curves)
        check_tools(options.schematic)
        commit = commit_label()
        os.makedirs(os.path.join(ROOT, FIGURES), exist_ok=True)
        for curve in curves:
            runs = simulate_corners(CURVES[curve][0], options.schematic)
            PLOTS[curve](pyplot, runs, commit)
    except (CurveError, MeasureError) as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
