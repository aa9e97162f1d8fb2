#!/usr/bin/env python3
# ==============================================================================
# model.py -- fit and check of the real-number model
# ==============================================================================
"""Fits the device terms of model/vref_model.sv at one corner, at trim code 0,
and compares the model with transistor temperature sweeps of the same circuit
at codes -32, 0 and +31, and its minimum supply with that of the transistors.
The minimum supply of the model as shipped, with its parameter defaults, is
compared with the transistors too.

Run by signoff as a command bench: the decks include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the core is the extracted one whenever it is drawn. The
script prints error_mv and slope_error_uv (the worst of the three codes),
vdd_min_error_mv, defaults_vdd_min_error_mv and the fitted terms, and exits
non-zero when a simulation, the fit or Icarus fails.
"""

import ast
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import minsupply  # noqa: E402
from table import (  # noqa: E402
    BOLTZMANN_OVER_Q, MeasureError, VREF_WINDOW, alive, column, core_at_supply, core_current_ua,
    core_over_sweep, first_crossing, interpolate, read_table, settled)

# ------------------------------------------------------------------------------
# Fit and sweep settings
# ------------------------------------------------------------------------------
MODEL = "model/vref_model.sv"
SWEEP_TOP = "model/sweep_vref_model.sv"
FIT_TEMPS = (-40.0, 27.0, 85.0)
SWEEP_TEMPS = [float(t) for t in range(-40, 90, 5)]
COMPARE_CODES = (-32, 0, 31)
SUPPLY_HIGH, SUPPLY_LOW = 1.32, 0.9
SUPPLY_FLOOR = 0.5
EN_RISE = 5.0e-6
STOP = 100.0e-6
CONSTANTS = ("N", "K", "R1_UNITS", "RLS_UNITS", "RSB_UNITS", "RSB_FIXED", "SEGMENTS", "UNIT_BODY", "UNIT_CONTACTS",
             "LEVEL_BODY", "LEVEL_CONTACTS", "SEGMENT_BODY", "BODY_TC1", "BODY_TC2", "CONTACT_TC1", "RPPD_TNOM_C",
             "T0_C")

# The dropout law is fitted at three inner temperatures and compared at the
# ends of the range, where it extrapolates, so that the comparison can fail.
# The comparison temperatures are those of model/sweep_vref_model.sv.
DROPOUT_FIT_TEMPS = (-25.0, 27.0, 70.0)
DROPOUT_CHECK_TEMPS = (-40.0, 85.0)
DROPOUT_NAMES = {-40.0: "cold", 85.0: "hot"}
DROPOUT_STEP = 0.001


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Design constants, read from the model itself
# ------------------------------------------------------------------------------
def model_constants(path=MODEL, names=CONSTANTS):
    """The design constants, or other NAMES, as the model's parameter defaults state them."""
    with open(path) as handle:
        text = re.sub(r"//[^\n]*", "", handle.read())
    constants = {}
    for name in names:
        match = re.search(r"\b(?:local)?parameter\s+(?:real|int)\s+" + name + r"\s*=", text)
        if not match:
            raise ModelError(f"{path} states no value for {name}")
        constants[name] = arithmetic(default_text(text, match.end()), name)
    return constants


def default_text(text, start):
    """A parameter's default, up to the comma, semicolon or bracket that ends it."""
    depth = 0
    for index in range(start, len(text)):
        char = text[index]
        if char == "(":
            depth += 1
        elif char == ")" and depth > 0:
            depth -= 1
        elif char in ",;)":
            return text[start:index]
    return text[start:]


def arithmetic(text, name):
    """Value of a default made of numbers, + - * / and brackets."""
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0.0:
                raise ModelError(f"the default of {name} divides by zero")
            return left / right
        raise ModelError(f"the default of {name} is not plain arithmetic: {text!r}")
    text = " ".join(text.split())
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ModelError(f"the default of {name} does not parse: {text!r}")
    return value(tree.body)


# ------------------------------------------------------------------------------
# Model terms
# ------------------------------------------------------------------------------
def kelvin(celsius):
    return celsius + 273.15


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * kelvin(celsius)


def r1_basis(celsius, constants):
    """V(R1) = UT ln N (G0 + G1 x + G2 x^2), x = (T - T0) / T0."""
    scale = thermal_voltage(celsius) * math.log(constants["N"])
    x = (kelvin(celsius) - kelvin(constants["T0_C"])) / kelvin(constants["T0_C"])
    return [scale, scale * x, scale * x * x]


def vsg_basis(celsius, constants):
    """VSG,DT = VX (1 - T/T0) + VSG0 T/T0 - ETA UT ln(T/T0)."""
    ratio = kelvin(celsius) / kelvin(constants["T0_C"])
    return [1.0 - ratio, ratio, -thermal_voltage(celsius) * math.log(ratio)]


def solve(matrix, values):
    """Gaussian elimination with partial pivoting."""
    size = len(values)
    rows = [list(row) + [value] for row, value in zip(matrix, values)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-15:
            raise ModelError("the fit's equations are singular")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def fit_temperature_terms(probes, constants):
    """Device terms through the probes at the fit temperatures."""
    temps = sorted(probes)
    r1_rows = [r1_basis(t, constants) for t in temps]
    r1 = solve(r1_rows, [probes[t]["vr1"] for t in temps])
    shift = solve(r1_rows, [probes[t]["vls"] for t in temps])
    vsg = solve([vsg_basis(t, constants) for t in temps], [probes[t]["vsg"] for t in temps])
    return {"VR1_G0": r1[0], "VR1_G1": r1[1], "VR1_G2": r1[2],
            "VLS_G0": shift[0], "VLS_G1": shift[1], "VLS_G2": shift[2],
            "VSG_VX": vsg[0], "VSG_VSG0": vsg[1], "VSG_ETA": vsg[2]}


def rppd(constants, unit, celsius):
    """One rppd unit ("UNIT", "LEVEL" or "SEGMENT") with its two contacts."""
    offset = celsius - constants["RPPD_TNOM_C"]
    contacts = constants["LEVEL_CONTACTS" if unit == "LEVEL" else "UNIT_CONTACTS"]
    return (constants[unit + "_BODY"] * (1.0 + offset * (constants["BODY_TC1"] + offset * constants["BODY_TC2"]))
            + contacts * (1.0 + constants["CONTACT_TC1"] * offset))


def r1_rls(constants, celsius):
    """R1 over one level-shift resistor."""
    return (constants["R1_UNITS"] * rppd(constants, "UNIT", celsius)
            / (constants["RLS_UNITS"] * rppd(constants, "LEVEL", celsius)))


def rs_r1(constants, code, celsius):
    """RS over R1 at a trim code: RSb, its fixed segments and 32 + code more."""
    half = int(constants["SEGMENTS"]) // 2
    if code != int(code) or not -half <= code < half:
        raise ModelError(f"trim code {code} lies outside {-half} to {half - 1}")
    segment = rppd(constants, "SEGMENT", celsius) / rppd(constants, "UNIT", celsius)
    return (constants["RSB_UNITS"] + (constants["RSB_FIXED"] + half + code) * segment) / constants["R1_UNITS"]


def summed_drop(constants, vr1, vls, celsius, code=0):
    """RS times the output-leg current over R1: K RS/R1 (V(R1) + R1/Rls Vls)."""
    return constants["K"] * rs_r1(constants, code, celsius) * (vr1 + r1_rls(constants, celsius) * vls)


def static_vref(terms, constants, celsius, code=0):
    """The model's settled output at VDD_FIT, for the tests of this script."""
    def series(basis, names):
        return sum(a * terms[name] for a, name in zip(basis, names))
    r1 = series(r1_basis(celsius, constants), ("VR1_G0", "VR1_G1", "VR1_G2"))
    shift = series(r1_basis(celsius, constants), ("VLS_G0", "VLS_G1", "VLS_G2"))
    vsg = series(vsg_basis(celsius, constants), ("VSG_VX", "VSG_VSG0", "VSG_ETA"))
    return vsg + summed_drop(constants, r1, shift, celsius, code)


def dropout_basis(celsius, constants):
    """VDD_MIN(T) = VDD_MIN + TC1 (T - T0) + TC2 (T - T0)^2, T in C."""
    offset = celsius - constants["T0_C"]
    return [1.0, offset, offset * offset]


def fit_dropout(points, constants):
    """Dropout law through the transistors' minimum supply at DROPOUT_FIT_TEMPS."""
    temps = sorted(DROPOUT_FIT_TEMPS)
    missing = [t for t in temps if t not in points]
    if missing:
        raise ModelError(f"no minimum supply at {', '.join(f'{t:g} C' for t in missing)} for the dropout fit")
    terms = solve([dropout_basis(t, constants) for t in temps], [points[t] for t in temps])
    return {"VDD_MIN": terms[0], "VDD_MIN_TC1": terms[1], "VDD_MIN_TC2": terms[2]}


def dropout_law(terms, constants, celsius):
    """The model's minimum supply at one temperature, for the tests of this script."""
    return sum(a * b for a, b in zip(dropout_basis(celsius, constants),
                                     (terms["VDD_MIN"], terms["VDD_MIN_TC1"], terms["VDD_MIN_TC2"])))


def line_slope(supplies, vref):
    """Slope over the specified supply range, its two ends."""
    return ((interpolate(supplies, vref, SUPPLY_HIGH) - interpolate(supplies, vref, SUPPLY_LOW))
            / (SUPPLY_HIGH - SUPPLY_LOW))


def startup_terms(time, en, vref, supply):
    """Delay and time constant of a first-order rise through the 10 % and 90 % points.

    The points are taken on the swing from the level at en's rise, so that
    the fit does not rest on the output pull-down holding vref exactly at vss.
    """
    enabled = first_crossing(time, en, 0.5 * supply)
    final = settled(time, vref)
    if not VREF_WINDOW[0] <= final <= VREF_WINDOW[1]:
        raise ModelError(f"vref settles at {final:.4f} V after en rises")
    start = interpolate(time, vref, enabled)
    t10 = first_crossing(time, vref, start + 0.1 * (final - start), enabled)
    t90 = first_crossing(time, vref, start + 0.9 * (final - start), enabled)
    tau = (t90 - t10) / math.log(9.0)
    delay = t10 - enabled - tau * math.log(1.0 / 0.9)
    if delay < 0.0:
        raise ModelError("vref rises before en")
    return {"DELAY_NS": delay * 1e9, "TAU_NS": tau * 1e9}


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
# A failed Newton operating point falls back to a transient one, 10 us long
# by default, which leaves the 10 pF load charging. One millisecond settles it.
OPTRAN = "optran 1 1 1 1u 1m 0"

# KLU, because the default solver fills in around the extracted core's many
# small coupling capacitors and runs several times slower
SOLVER = ".option klu rshunt=1e12"


def deck(title, body, stimulus, control, trim="0 0 0 0 0 0", bench="model"):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    top = os.path.join(os.getcwd(), "cells", "vref.spice")
    return "\n".join([
        f"{bench} -- {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        SOLVER,
        stimulus,
        f"Xdut  vdd en vref 0 {trim} vref",
        "Cload vref 0 10p",
        body,
        ".control",
        OPTRAN,
        control,
        ".endc",
        ".end",
        ""])


def run_deck(folder, name, text, error=None):
    result, log = run_ngspice(folder, name, text)

    # KLU can stop on a singular matrix where Sparse, slower, goes on, so a
    # deck that KLU fails is solved once more with Sparse.
    if result.returncode != 0 and SOLVER in text:
        print(f"{name}.sp: ngspice exited with {result.returncode} under KLU, solved again with Sparse",
              file=sys.stderr)
        result, log = run_ngspice(folder, name + "_sparse", text.replace(SOLVER + "\n", ""))
        name += "_sparse"
    if result.returncode != 0:
        raise (error or ModelError)(f"ngspice exited with {result.returncode} on {name}.sp")
    check_log(name, log, error)
    return log


def run_ngspice(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    return result, log


def check_log(name, log, error=None):
    errors = [line for line in log.splitlines() if re.match(r"\s*Error\b", line, re.IGNORECASE)]
    if errors:
        raise (error or ModelError)(f"{name}.sp: {errors[0].strip()}")


# Guesses on every labelled net of the running state, start-up latch and OTA
# included. With them the operating point at 85 C converges by Newton at
# every corner, where at -40 C it often falls back to the 1 ms transient.
# Temperature sweeps therefore start hot and run down.
def live_nodeset(supply):
    return (f".nodeset v(xdut.na)=0.3 v(xdut.nb)=0.3 v(xdut.g)=0.24 v(xdut.vcp)={{{supply}-0.6}}"
            f" v(xdut.vgp)={{{supply}-0.45}}\n"
            "+        v(vref)=0.55 v(xdut.xcore.ns1)=0.06 v(xdut.xcore.ns)=0.4 v(xdut.enb)=0\n"
            "+        v(xdut.xstartup.idle)=0 v(xdut.xstartup.kick)=0 v(xdut.xstartup.under)=0\n"
            f"+        v(xdut.xstartup.sn)={{{supply}}} v(xdut.xstartup.sense)={{{supply}-0.02}}"
            f" v(xdut.xstartup.enx)={{{supply}}}\n"
            f"+        v(xdut.xota.x)=0.25 v(xdut.xota.y)=0.24 v(xdut.xota.pb)={{{supply}-0.43}}"
            f" v(xdut.xota.tail)={{{supply}-0.29}}")


LIVE = live_nodeset("vdd")
DC_SUPPLY = "Vsupply supply 0 dc {vdd}\nRsupply supply vdd 10\nRen     vdd    en  10k"
HOT_TO_COLD = f"dc temp {max(SWEEP_TEMPS):g} {min(SWEEP_TEMPS):g} -5"

# ------------------------------------------------------------------------------
# Trim pins
# ------------------------------------------------------------------------------
# Each pin has its own bench source at 0 or at Vsupply's value, and a code is
# set between analyses with alter. Each analysis then solves its own
# operating point with the new code, which a code change inside one sweep
# did not survive (the decoder's cells all switch in one Newton step).
TRIM_PINS = " ".join(f"trim{bit}" for bit in range(5, -1, -1))
TRIM_SOURCES = "\n".join(f"Vtrim{bit}  trim{bit} 0 dc 0" for bit in range(5, -1, -1))


def code_lines(code):
    """Control lines that put a code on the trim sources. code is a number or
    a vector of the control block, -32 to +31, two's complement on six pins."""
    lines = ["let high = @vsupply[dc]", f"let unsigned = {code} + 64"]
    for bit in range(6):
        lines.append(f"alter vtrim{bit} dc = high * (floor(unsigned / {2 ** bit})"
                     f" - 2 * floor(unsigned / {2 ** (bit + 1)}))")
    return lines


def sweep_lines(name):
    """Control lines of one hot-to-cold sweep, written to NAME.dat with the pins."""
    pins = " ".join(f"v(trim{bit})" for bit in range(6))
    return [HOT_TO_COLD, "let vr1 = v(xdut.xcore.ns1)", "set wr_vecnames", "set wr_singlescale",
            f"wrdata {name}.dat vref vr1 {pins}"]


def pin_code(table):
    """The code on the trim pins of a swept table, read back from their levels."""
    levels = [column(table, f"v(trim{bit})") for bit in range(6)]
    high = max(max(level) for level in levels)
    code = 0
    for bit, level in enumerate(levels):
        if max(level) - min(level) > 1e-6:
            raise MeasureError(f"trim pin {bit} moves during the sweep")
        if high > 0.0 and abs(level[0] - high) < 1e-6:
            code += 1 << bit
        elif abs(level[0]) > 1e-6:
            raise MeasureError(f"trim pin {bit} sits at {level[0]:g} V, neither 0 nor the supply")
    return code - 64 if code >= 32 else code


def run_probes(folder):
    """V(R1), Vls and VSG,DT at FIT_TEMPS, read off one temperature sweep in
    1 C steps. A sweep follows the live branch from point to point, where
    separate operating points at ff failed to converge at 27 C. Vls is taken
    on the M2 side (nb - g), because the output leg copies that leg, and the
    OTA leaves na up to 1.3 mV above nb at ff and 85 C."""
    analysis = f"dc temp {max(FIT_TEMPS):g} {min(FIT_TEMPS):g} -1"
    control = "\n".join([analysis, "let vr1 = v(xdut.xcore.ns1)", "let vsg = v(xdut.xcore.ns)",
                         "let vls = v(xdut.nb) - v(xdut.g)",
                         "set wr_vecnames", "set wr_singlescale", "wrdata probes.dat vr1 vsg vls vref"])
    run_deck(folder, "probes", deck("device probes", LIVE, DC_SUPPLY, control))
    return probes_at(read_table(os.path.join(folder, "probes.dat")))


def probes_at(table):
    """The probe values at each of FIT_TEMPS, from a temperature sweep's table."""
    temps = column(table, "temp-sweep")
    probes = {}
    for temp in FIT_TEMPS:
        rows = [index for index, value in enumerate(temps) if abs(value - temp) < 1e-6]
        if len(rows) != 1:
            raise ModelError(f"the probe sweep has no single point at {temp:g} C")
        probes[temp] = {name: column(table, name)[rows[0]] for name in ("vr1", "vsg", "vls", "vref")}
        if not alive(core_current_ua(probes[temp]["vr1"])):
            raise ModelError(f"the core is off in the probe at {temp:g} C")
    return probes


def run_table(folder, name, title, body, stimulus, analysis, vectors):
    control = "\n".join([analysis, "let vr1 = v(xdut.xcore.ns1)", "let vsupply = v(supply)",
                         "set wr_vecnames", "set wr_singlescale", f"wrdata {name}.dat {vectors}"])
    run_deck(folder, name, deck(title, body, stimulus, control))
    return read_table(os.path.join(folder, name + ".dat"))


def run_sweeps(folder):
    """Transistor temperature sweeps at COMPARE_CODES, {code: {temp: vref}}."""
    control = []
    for code in COMPARE_CODES:
        control += code_lines(code) + sweep_lines(sweep_name(code))
    run_deck(folder, "sweep", deck("temperature sweeps at three codes", LIVE, DC_SUPPLY + "\n" + TRIM_SOURCES,
                                   "\n".join(control), TRIM_PINS))
    sweeps = {}
    for code in COMPARE_CODES:
        table = read_table(os.path.join(folder, sweep_name(code) + ".dat"))
        if pin_code(table) != code:
            raise ModelError(f"the sweep meant for code {code} ran at code {pin_code(table)}")
        if not alive(core_over_sweep(table)):
            raise ModelError(f"the core is off somewhere in the temperature sweep at code {code}")
        sweeps[code] = dict(zip(column(table, "temp-sweep"), column(table, "vref")))
    return sweeps


def sweep_name(code):
    return f"sweep{code:+d}"


SUPPLY_GUESS = live_nodeset(f"{SUPPLY_HIGH:g}")
HIGH_SUPPLY = f"Vsupply supply 0 dc {SUPPLY_HIGH:g}\nRsupply supply vdd 10\nRen     vdd    en  10k"


def run_supply(folder):
    table = run_table(folder, "supply", "supply sweep", SUPPLY_GUESS, HIGH_SUPPLY,
                      f"dc vsupply {SUPPLY_HIGH} {SUPPLY_FLOOR} -0.001", "vsupply vref vr1")
    if not alive(core_at_supply(table, SUPPLY_LOW)):
        raise ModelError("the core is off at 0.9 V in the supply sweep")
    return {"LINE_SLOPE": line_slope(column(table, "vsupply"), column(table, "vref"))}


def run_dropout(folder, celsius):
    """Minimum supply of the transistors at one temperature, read as the
    minsupply bench reads it. The sweep starts at 1.32 V, as the supply deck
    does: at slow_cold and 70 C the first point at 0.9 V found no operating
    point, where one at 1.32 V converged at once."""
    name = f"dropout{celsius:+g}"
    analysis = (f"option temp={celsius:g}\n"
                f"dc vsupply {SUPPLY_HIGH:g} {SUPPLY_FLOOR:g} {-DROPOUT_STEP:g}")
    table = run_table(folder, name, f"supply sweep at {celsius:g} C", SUPPLY_GUESS, HIGH_SUPPLY, analysis,
                      "vsupply vref vr1")
    if not alive(core_at_supply(table, minsupply.MINSUPPLY_TOP)):
        raise ModelError(f"the core is off at {minsupply.MINSUPPLY_TOP:g} V in the supply sweep at {celsius:g} C")
    return minsupply.measure(table)["vdd_min_v"]


def run_dropouts(folder):
    return {celsius: run_dropout(folder, celsius)
            for celsius in sorted(DROPOUT_FIT_TEMPS + DROPOUT_CHECK_TEMPS)}


def run_enable(folder, supply):
    stimulus = "\n".join([
        "Vsupply supply 0      dc {vdd}",
        "Rsupply supply vdd    10",
        f"Venable enable 0      pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 0.1e-6:g} {{vdd}})",
        "Ren     enable en     10k",
        "Cen     en     0      50f"])
    table = run_table(folder, "enable", "start-up after en rises", "", stimulus,
                      f"tran 20n {STOP:g}", "vref en")
    return startup_terms(column(table, "time"), column(table, "en"),
                         column(table, "vref"), supply)


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
def write_fit(folder, terms):
    """The fitted terms as the override list that the sweep top takes."""
    overrides = ", ".join(f".{name}({value:.9g})" for name, value in terms.items())
    path = os.path.join(folder, "vref_fit.svh")
    with open(path, "w") as handle:
        handle.write("// Written by benches/model.py: device terms fitted at corner "
                     f"{os.environ.get('SIGNOFF_CORNER', '?')}\n")
        handle.write(f"`define VREF_FIT {overrides}\n")
    return path


def run_model(folder, fit_path=None):
    """The model's sweeps with the terms of FIT_PATH, or with its parameter
    defaults, as a chip simulation that sets no parameter gets them."""
    name = "model" if fit_path else "model_defaults"
    binary = os.path.join(folder, name + ".vvp")
    sources = ([fit_path] if fit_path else []) + [MODEL, SWEEP_TOP]
    compile_command = ["iverilog", "-g2012", "-s", "sweep_vref_model", "-o", binary] + sources
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed: " + (result.stderr or result.stdout).strip()[:400])
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}")
    return parse_model_sweep(result.stdout), parse_model_dropout(result.stdout)


def parse_model_sweep(text):
    """The model's temperature sweeps, {code: {temp: vref}}."""
    sweeps = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        match = re.match(r"^code=(\S+) temp=(\S+) vref=(\S+)$", line)
        if match:
            code, temp, value = int(match.group(1)), float(match.group(2)), float(match.group(3))
            if not math.isfinite(value):
                raise ModelError(f"the model gives {value} at code {code} and {temp:g} C")
            sweeps.setdefault(code, {})[temp] = value
        elif line == "sweep done":
            done = True
    if not done:
        raise ModelError("the model sweep did not finish")
    if sorted(sweeps) != sorted(COMPARE_CODES):
        raise ModelError(f"the model swept codes {sorted(sweeps)}, not {list(COMPARE_CODES)}")
    for code, sweep in sweeps.items():
        if sorted(sweep) != SWEEP_TEMPS:
            raise ModelError(f"the model sweep at code {code} printed {len(sweep)} of {len(SWEEP_TEMPS)} temperatures")
    return sweeps


def parse_model_dropout(text):
    """The model's minimum supply at DROPOUT_CHECK_TEMPS, from its supply sweeps."""
    sweeps = {}
    pattern = re.compile(r"^supply temp=(\S+) vdd=(\S+) vref=(\S+)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            temp, supply, vref = (float(value) for value in match.groups())
            if not math.isfinite(supply) or not math.isfinite(vref):
                raise ModelError(f"the model gives {vref} at {supply} V and {temp:g} C")
            sweep = sweeps.setdefault(temp, {"vsupply": [], "vref": []})
            sweep["vsupply"].append(supply)
            sweep["vref"].append(vref)
    if sorted(sweeps) != sorted(DROPOUT_CHECK_TEMPS):
        raise ModelError("the model's supply sweeps ran at "
                         f"{', '.join(f'{t:g}' for t in sorted(sweeps)) or 'no temperature'}, "
                         f"not at {', '.join(f'{t:g}' for t in DROPOUT_CHECK_TEMPS)} C")
    return {temp: minsupply.measure(sweep)["vdd_min_v"] for temp, sweep in sweeps.items()}


def dropout_error_mv(model, transistors):
    """Largest difference of the minimum supply at DROPOUT_CHECK_TEMPS."""
    errors = []
    for temp in DROPOUT_CHECK_TEMPS:
        if temp not in model or temp not in transistors:
            raise ModelError(f"no minimum supply of both kinds at {temp:g} C")
        errors.append(abs(model[temp] - transistors[temp]) * 1e3)
    return max(errors)


def paired(model, transistors):
    """(temperature, transistors, model) at each temperature of the model sweep."""
    pairs = []
    for temp in SWEEP_TEMPS:
        matches = [value for t, value in transistors.items() if abs(t - temp) < 1e-6]
        if len(matches) != 1:
            raise ModelError(f"the transistor sweep has no single point at {temp:g} C")
        pairs.append((temp, matches[0], model[temp]))
    return pairs


def largest_error_mv(model, transistors):
    return max(abs(modelled - simulated) * 1e3 for _, simulated, modelled in paired(model, transistors))


def chord_slope_uv(sweep):
    """Chord slope from the coldest to the hottest point, uV/C."""
    cold, hot = min(SWEEP_TEMPS), max(SWEEP_TEMPS)
    for temp in (cold, hot):
        if temp not in sweep:
            raise ModelError(f"the sweep has no point at {temp:g} C")
    return (sweep[hot] - sweep[cold]) / (hot - cold) * 1e6


def code_errors(model, transistors):
    """Largest output error (mV) and chord slope error (uV/C) at each code."""
    if sorted(model) != sorted(COMPARE_CODES) or sorted(transistors) != sorted(COMPARE_CODES):
        raise ModelError(f"the comparison needs both kinds of sweep at codes {list(COMPARE_CODES)}")
    return {code: (largest_error_mv(model[code], transistors[code]),
                   abs(chord_slope_uv(model[code]) - chord_slope_uv(transistors[code])))
            for code in COMPARE_CODES}


def code_figure(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def write_comparison(folder, model, transistors):
    """Model and transistors side by side, for the datasheet's curve."""
    with open(os.path.join(folder, "model.dat"), "w") as handle:
        handle.write("temp transistors model\n")
        for temp, simulated, modelled in paired(model, transistors):
            handle.write(f"{temp:g} {simulated:.9e} {modelled:.9e}\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("model.py: run it as a signoff command bench (SIGNOFF_DIR, _HEADER, _NETLIST)", file=sys.stderr)
        return 2
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        constants = model_constants()
        probes = run_probes(folder)
        terms = fit_temperature_terms(probes, constants)
        terms.update(run_supply(folder))
        terms["VDD_FIT"] = supply
        dropouts = run_dropouts(folder)
        terms.update(fit_dropout(dropouts, constants))
        terms.update(run_enable(folder, supply))
        transistors = run_sweeps(folder)
        model, model_dropouts = run_model(folder, write_fit(folder, terms))
        _, default_dropouts = run_model(folder)
        errors = code_errors(model, transistors)
        dropout_error = dropout_error_mv(model_dropouts, dropouts)
        default_dropout_error = dropout_error_mv(default_dropouts, dropouts)
        write_comparison(folder, model[0], transistors[0])
    except (ModelError, MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"i_core_ua = {core_current_ua(probes[27.0]['vr1']):.6g}")
    for code, (error, slope_error) in errors.items():
        print(f"error_code_{code_figure(code)}_mv = {error:.6g}")
        print(f"slope_error_code_{code_figure(code)}_uv = {slope_error:.6g}")
    print(f"error_mv = {max(error for error, _ in errors.values()):.6g}")
    print(f"slope_error_uv = {max(slope_error for _, slope_error in errors.values()):.6g}")
    for temp in DROPOUT_CHECK_TEMPS:
        print(f"vdd_min_{DROPOUT_NAMES[temp]}_v = {dropouts[temp]:.6g}")
        print(f"model_vdd_min_{DROPOUT_NAMES[temp]}_v = {model_dropouts[temp]:.6g}")
    print(f"vdd_min_error_mv = {dropout_error:.6g}")
    for temp in DROPOUT_CHECK_TEMPS:
        print(f"defaults_vdd_min_{DROPOUT_NAMES[temp]}_v = {default_dropouts[temp]:.6g}")
    print(f"defaults_vdd_min_error_mv = {default_dropout_error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
