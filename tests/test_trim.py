# ==============================================================================
# test_trim.py -- known-answer tests of the trim bench's script
# ==============================================================================
import os
import shutil
import subprocess
import sys

import trim
from table import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "test_trim")
TEMPS = [85.0 - 5.0 * step for step in range(26)]
MIDDLE = 22.5


def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value} is not {expected} within {tolerance}"


def raises(function, *args, kinds=(trim.TrimError, MeasureError)):
    try:
        function(*args)
    except kinds:
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


# ------------------------------------------------------------------------------
# A part by formula
# ------------------------------------------------------------------------------
# vref = 0.54 V + bow x^2 + cubic (x^3 - 62.5^2 x) + (chord + code step) x / 125
# with x = T - 22.5 C, so its chord from -40 to 85 C is chord + code step, and
# the cubic term tilts the bow without moving the chord.
def curve(code, chord, step, bow=-0.8e-6, cubic=0.0):
    return [0.54 + bow * (t - MIDDLE) ** 2 + cubic * ((t - MIDDLE) ** 3 - 62.5 ** 2 * (t - MIDDLE))
            + (chord + code * step) * (t - MIDDLE) / 125.0 for t in TEMPS]


def table(code, chord, step, pins=None, **shape):
    pins = code if pins is None else pins
    rows = {"temp-sweep": list(TEMPS), "vref": curve(code, chord, step, **shape), "vr1": [0.062] * len(TEMPS)}
    for bit in range(6):
        rows[f"v(trim{bit})"] = [0.9 * ((pins >> bit) & 1)] * len(TEMPS)
    return rows


def part(chord, step, chosen=None, **shape):
    if chosen is None:
        chosen = trim.chosen_code(table(0, chord, step, **shape), table(31, chord, step, **shape))[0]
    return {"untrimmed": table(0, chord, step, **shape), "top": table(31, chord, step, **shape),
            "bottom": table(-32, chord, step, **shape), "trimmed": table(chosen, chord, step, **shape)}


def box_ppm(values):
    return (max(values) - min(values)) / (sum(values) / len(values) * 125.0) * 1e6


# ------------------------------------------------------------------------------
# Chosen code
# ------------------------------------------------------------------------------
def test_chosen_code_brings_the_chord_to_zero():
    # -1.5 mV of chord, 0.28 mV a code: 5.36 codes up, so code 5
    figures, failure = trim.measure(part(-1.5e-3, 0.28e-3))
    assert failure is None
    assert figures["code"] == 5
    close(figures["target_code"], 1.5 / 0.28, 1e-9)
    close(figures["step_uv_c"], 2.24, 1e-9)
    close(figures["drift_ppm"], box_ppm(curve(5, -1.5e-3, 0.28e-3)), 1e-9)
    close(figures["untrimmed_ppm"], box_ppm(curve(0, -1.5e-3, 0.28e-3)), 1e-9)
    close(figures["vref_27"], curve(5, -1.5e-3, 0.28e-3)[TEMPS.index(25.0)] + 0.4 * (
        curve(5, -1.5e-3, 0.28e-3)[TEMPS.index(30.0)] - curve(5, -1.5e-3, 0.28e-3)[TEMPS.index(25.0)]), 1e-12)
    close(figures["bow_uv_c2"], -0.8, 1e-6)
    close(figures["linearity_uv"], 0.0, 1e-9)


def test_chosen_code_of_a_falling_chord_has_the_other_sign():
    figures, _ = trim.measure(part(1.5e-3, 0.28e-3))
    assert figures["code"] == -5


def test_chosen_code_uses_the_parts_own_step():
    # twice the step, half the codes: 2.68, so code 3
    figures, _ = trim.measure(part(-1.5e-3, 0.56e-3))
    assert figures["code"] == 3
    close(figures["step_uv_c"], 4.48, 1e-9)


def test_rounding_to_the_nearest_code():
    # 4.49, 4.51, -4.49 and -4.51 codes
    for codes, expected in ((4.49, 4), (4.51, 5), (-4.49, -4), (-4.51, -5)):
        chord = -codes * 0.28e-3
        assert trim.chosen_code(table(0, chord, 0.28e-3), table(31, chord, 0.28e-3)) == (expected, False), codes


def test_chosen_code_at_either_end_fails():
    # 30 codes is fine, 31 and 40 are not, nor -32 and -40
    _, failure = trim.measure(part(-30 * 0.28e-3, 0.28e-3))
    assert failure is None
    for codes in (31, 40, -32, -40):
        figures, failure = trim.measure(part(-codes * 0.28e-3, 0.28e-3))
        assert failure and figures["code"] == max(-32, min(31, codes)), (codes, figures["code"])


def test_chord_that_falls_with_the_code_fails():
    raises(trim.measure, part(-1.5e-3, -0.28e-3, chosen=5))
    raises(trim.measure, part(-1.5e-3, 0.0, chosen=0))


# ------------------------------------------------------------------------------
# Best code and regret
# ------------------------------------------------------------------------------
def best_by_hand(chord, step, **shape):
    boxes = [(box_ppm(curve(code, chord, step, **shape)), code) for code in range(-32, 32)]
    return min(boxes)


def test_best_code_and_regret_of_a_lopsided_bow():
    # A cubic term makes the ends unequal, so a zero chord is not the flattest.
    shape = {"cubic": 2e-8}
    figures, _ = trim.measure(part(-1.5e-3, 0.28e-3, **shape))
    best_box, best = best_by_hand(-1.5e-3, 0.28e-3, **shape)
    assert figures["code"] == 5
    assert figures["best_code"] == best and best != 5, best
    close(figures["regret_ppm"], box_ppm(curve(5, -1.5e-3, 0.28e-3, **shape)) - best_box, 1e-9)
    assert figures["regret_ppm"] > 2.0


def test_best_code_on_both_sides():
    for cubic in (2e-8, -2e-8):
        figures, _ = trim.measure(part(-1.5e-3, 0.28e-3, cubic=cubic))
        best_box, best = best_by_hand(-1.5e-3, 0.28e-3, cubic=cubic)
        assert figures["best_code"] == best, (cubic, figures["best_code"], best)
        assert (best > 5) == (cubic > 0), (cubic, best)


def test_regret_of_a_symmetric_bow_is_nil():
    figures, _ = trim.measure(part(-1.4e-3, 0.28e-3))
    assert figures["best_code"] == figures["code"] == 5
    close(figures["regret_ppm"], 0.0, 1e-12)


def test_family_follows_the_code_ends():
    bottom, top = table(-32, -1.5e-3, 0.28e-3), table(31, -1.5e-3, 0.28e-3)
    for code in (-32, -7, 0, 12, 31):
        for a, b in zip(trim.family(bottom, top, code), curve(code, -1.5e-3, 0.28e-3)):
            close(a, b, 1e-12)


def test_linearity_shows_a_trimmed_sweep_off_the_family():
    tables = part(-1.5e-3, 0.28e-3)
    tables["trimmed"]["vref"] = [value + 40e-6 for value in tables["trimmed"]["vref"]]
    figures, _ = trim.measure(tables)
    close(figures["linearity_uv"], 40.0, 1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_trimmed_sweep_at_another_code_fails():
    raises(trim.measure, part(-1.5e-3, 0.28e-3, chosen=6))
    tables = part(-1.5e-3, 0.28e-3)
    tables["top"] = table(31, -1.5e-3, 0.28e-3, pins=30)
    raises(trim.measure, tables)


def test_missing_point_or_column_fails():
    tables = part(-1.5e-3, 0.28e-3)
    for name in ("temp-sweep", "vref", "vr1"):
        tables["bottom"][name] = tables["bottom"][name][:-1]
    raises(trim.measure, tables)
    tables = part(-1.5e-3, 0.28e-3)
    del tables["trimmed"]["v(trim3)"]
    raises(trim.measure, tables)
    tables = part(-1.5e-3, 0.28e-3)
    del tables["untrimmed"]["vref"]
    raises(trim.measure, tables)


def test_dead_core_fails():
    tables = part(-1.5e-3, 0.28e-3)
    tables["top"]["vr1"][7] = 1e-4
    raises(trim.measure, tables)


def write_tables(tables, folder):
    os.makedirs(folder, exist_ok=True)
    for name, rows in tables.items():
        names = list(rows)
        with open(os.path.join(folder, name + ".dat"), "w") as handle:
            handle.write(" ".join(names) + "\n")
            for index in range(len(rows["temp-sweep"])):
                handle.write(" ".join(f"{rows[column][index]:.9e}" for column in names) + "\n")


def test_tables_read_back_from_files():
    folder = os.path.join(FOLDER, "files")
    shutil.rmtree(folder, ignore_errors=True)
    write_tables(part(-1.5e-3, 0.28e-3), folder)
    figures, failure = trim.measure(trim.read_tables(folder))
    assert failure is None and figures["code"] == 5


def test_garbled_or_missing_files_fail():
    folder = os.path.join(FOLDER, "garbled")
    shutil.rmtree(folder, ignore_errors=True)
    write_tables(part(-1.5e-3, 0.28e-3), folder)
    path = os.path.join(folder, "trimmed.dat")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:5] + [lines[5].replace(lines[5].split()[1], "nan", 1)] + lines[6:])
    raises(trim.read_tables, folder)
    with open(path, "w") as handle:
        handle.writelines(lines[:5] + [" ".join(lines[5].split()[:3]) + "\n"] + lines[6:])
    raises(trim.read_tables, folder)
    os.remove(path)
    raises(trim.read_tables, folder)


# ------------------------------------------------------------------------------
# Control block in ngspice
# ------------------------------------------------------------------------------
# A stand-in part whose output follows the formula above from the levels on
# its trim pins, so that the control block's own choice of code can be run.
STAND_IN = """trim stand-in -- output by formula from the trim pins
.param vdd=0.9
{supply}
{sources}
.subckt probe vss
Ins1 vss ns1 1u
Rns1 ns1 vss 62k
.ends probe
.subckt part vdd en vref vss t5 t4 t3 t2 t1 t0
Xcore vss probe
Bcode code vss v = v(t0)/{{vdd}} + 2*v(t1)/{{vdd}} + 4*v(t2)/{{vdd}} + 8*v(t3)/{{vdd}} + 16*v(t4)/{{vdd}} - 32*v(t5)/{{vdd}}
Bout vref vss v = 0.54 - 0.8e-6*(temper - 22.5)^2 + ({chord} + v(code)*{step})*(temper - 22.5)/125
.ends part
Xdut vdd en vref 0 {pins} part
.control
{control}
.endc
.end
"""


def run_stand_in(chord, step, name):
    folder = os.path.join(FOLDER, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    text = STAND_IN.format(supply=trim.model.DC_SUPPLY, sources=trim.model.TRIM_SOURCES, pins=trim.model.TRIM_PINS,
                           chord=chord, step=step, control=trim.control_block())
    path = os.path.join(folder, "stand_in.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    trim.model.check_log("stand_in", result.stdout + result.stderr)
    return trim.measure(trim.read_tables(folder))


def test_control_block_chooses_as_the_script_does():
    assert shutil.which("ngspice"), "ngspice is not installed, so the control block cannot run"
    for chord, expected in ((-1.5e-3, 5), (1.5e-3, -5), (-1.3e-3, 5), (-8.12e-3, 29)):
        figures, failure = run_stand_in(chord, 0.28e-3, f"chord{chord * 1e6:+.0f}")
        assert failure is None and figures["code"] == expected, (chord, figures["code"])
        close(figures["step_uv_c"], 2.24, 1e-3)


def test_control_block_holds_the_code_to_the_range():
    for chord, expected in ((-12e-3, 31), (12e-3, -32)):
        figures, failure = run_stand_in(chord, 0.28e-3, f"end{chord * 1e6:+.0f}")
        assert failure and figures["code"] == expected, (chord, figures["code"])


def test_command_refuses_to_run_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
