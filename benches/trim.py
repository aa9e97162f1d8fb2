#!/usr/bin/env python3
# ==============================================================================
# trim.py -- two-temperature trim of the PTAT ratio
# ==============================================================================
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from table import (  # noqa: E402
    MeasureError, alive, box_drift_ppm, column, core_over_sweep, interpolate, read_table)
from temp import quadratic_coefficient  # noqa: E402

# ------------------------------------------------------------------------------
# Procedure settings
# ------------------------------------------------------------------------------
CODE_LOW, CODE_HIGH = -32, 31
READ_CODE = CODE_HIGH
COLD, HOT = min(model.SWEEP_TEMPS), max(model.SWEEP_TEMPS)
SPAN = HOT - COLD

# table name and code of each sweep, in the order of the deck's analyses
SWEEPS = (("untrimmed", 0), ("top", CODE_HIGH), ("bottom", CODE_LOW), ("trimmed", None))


class TrimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def control_block():
    """Sweeps at codes 0, +31 and -32, then at the code that the readings at
    codes 0 and +31 choose. Each sweep runs from hot to cold, so that the
    last point of plots dc1 and dc2 is the cold reading and the first the hot
    one. The code is rounded half up and held to the range here, and
    chosen_code repeats the rule on the tables."""
    lines = []
    for name, code in SWEEPS[:3]:
        lines += model.code_lines(code) + model.sweep_lines(name)

    lines += [
        "let chord_zero = dc1.vref[0] - dc1.vref[length(dc1.vref) - 1]",
        "let chord_top = dc2.vref[0] - dc2.vref[length(dc2.vref) - 1]",
        f"let target = {READ_CODE} * chord_zero / (chord_zero - chord_top)",
        "let chosen = floor(target + 0.5)",
        f"if chosen > {CODE_HIGH}", f"  let chosen = {CODE_HIGH}", "end",
        f"if chosen < {CODE_LOW}", f"  let chosen = {CODE_LOW}", "end"]
    lines += model.code_lines("chosen") + model.sweep_lines(SWEEPS[3][0])
    return "\n".join(lines)


def run_sweeps(folder):
    text = model.deck("trim procedure and code ends", model.LIVE, model.DC_SUPPLY + "\n" + model.TRIM_SOURCES,
                      control_block(), model.TRIM_PINS, bench="trim")
    model.run_deck(folder, "trim", text, TrimError)
    return read_tables(folder)


def read_tables(folder):
    return {name: read_table(os.path.join(folder, name + ".dat")) for name, _ in SWEEPS}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def sweep_of(table):
    """(temperatures, vref) of one sweep, which must hold every 5 C point."""
    temps = [round(value, 6) for value in column(table, "temp-sweep")]
    if sorted(temps) != model.SWEEP_TEMPS:
        raise MeasureError(f"the sweep holds {len(temps)} points, not every 5 C from {COLD:g} to {HOT:g} C")
    return temps, column(table, "vref")


def reading(table, celsius):
    temps, vref = sweep_of(table)
    return vref[temps.index(celsius)]


def chord(table):
    return reading(table, HOT) - reading(table, COLD)


def own_step(untrimmed, top):
    """Chord of one code step, V, from the readings at codes 0 and +31."""
    step = (chord(top) - chord(untrimmed)) / READ_CODE
    if not step > 0.0:
        raise TrimError(f"the chord does not rise with the code ({step * 1e6 / SPAN:.4g} uV/C a step)")
    return step


def target_code(untrimmed, top):
    """The code, not yet rounded, that brings the chord to zero."""
    return -chord(untrimmed) / own_step(untrimmed, top)


def chosen_code(untrimmed, top):
    """The target rounded half up, and whether it had to be held to the range."""
    code = math.floor(target_code(untrimmed, top) + 0.5)
    held = min(max(code, CODE_LOW), CODE_HIGH)
    return held, held != code


def family(bottom, top, code):
    """vref at every temperature at a code, by linearity from codes -32 and +31."""
    temps, low = sweep_of(bottom)
    top_temps, high = sweep_of(top)
    if top_temps != temps:
        raise MeasureError("the sweeps at codes -32 and +31 hold different temperatures")
    share = (code - CODE_LOW) / (CODE_HIGH - CODE_LOW)
    return [a + share * (b - a) for a, b in zip(low, high)]


def best_code(bottom, top):
    """(code, box drift) of the flattest code of the family."""
    boxes = [(box_drift_ppm(family(bottom, top, code), SPAN), code) for code in range(CODE_LOW, CODE_HIGH + 1)]
    box, code = min(boxes)
    return code, box


def measure(tables):
    """Figures of one part from its four sweeps."""
    untrimmed, top, bottom, trimmed = (tables[name] for name, _ in SWEEPS)
    core = min(core_over_sweep(table) for table in tables.values())
    if not alive(core):
        raise TrimError(f"the core is off in a sweep ({core:.3g} uA)")

    code, held = chosen_code(untrimmed, top)
    for (name, expected), table in zip(SWEEPS, (untrimmed, top, bottom, trimmed)):
        ran = model.pin_code(table)
        if ran != (code if expected is None else expected):
            raise TrimError(f"the {name} sweep ran at code {ran}, not {code if expected is None else expected}")

    temps, vref = sweep_of(trimmed)
    best, best_box = best_code(bottom, top)
    chosen_box = box_drift_ppm(family(bottom, top, code), SPAN)
    figures = {
        "i_core_ua": core,
        "drift_ppm": box_drift_ppm(vref, SPAN),
        "code": code,
        "target_code": target_code(untrimmed, top),
        "vref_27": interpolate(temps, vref, 27.0),
        "best_code": best,
        "regret_ppm": chosen_box - best_box,
        "step_uv_c": own_step(untrimmed, top) / SPAN * 1e6,
        "untrimmed_ppm": box_drift_ppm(sweep_of(untrimmed)[1], SPAN),
        "bow_uv_c2": quadratic_coefficient(temps, vref) * 1e6,
        "linearity_uv": max(abs(a - b) for a, b in zip(vref, family(bottom, top, code))) * 1e6}
    failure = None
    if held or code in (CODE_LOW, CODE_HIGH):
        failure = f"the chosen code {code} lies at an end of the range {CODE_LOW} to {CODE_HIGH}"
    return figures, failure


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("trim.py: run it as a signoff command bench (SIGNOFF_DIR, _HEADER, _NETLIST)", file=sys.stderr)
        return 2
    try:
        figures, failure = measure(run_sweeps(folder))
    except (TrimError, MeasureError, model.ModelError, OSError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"trim.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
