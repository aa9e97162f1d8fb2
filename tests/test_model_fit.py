# ==============================================================================
# test_model_fit.py -- known-answer tests of the model's fit
# ==============================================================================
import math
import os
import subprocess
import sys

import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONSTANTS = {"N": 8.0, "K": 2.0 / 3.0, "R1_UNITS": 10.0, "RLS_UNITS": 12.0, "RSB_UNITS": 23.0,
             "RSB_FIXED": 0.0, "SEGMENTS": 64.0, "UNIT_BODY": 260.0 * 30.0 / 1.212,
             "UNIT_CONTACTS": 2.0 * 35.0 / 1.2, "LEVEL_BODY": 260.0 * 25.0 / 0.512,
             "LEVEL_CONTACTS": 2.0 * 35.0 / 0.5, "SEGMENT_BODY": 260.0 * 4.5 / 1.212, "BODY_TC1": 170.0e-6,
             "BODY_TC2": 0.4e-6, "CONTACT_TC1": -950.0e-6, "RPPD_TNOM_C": 27.0, "T0_C": 27.0}

# 24 units and 35 segments of 744.80 Ohm over units of 6493.98 Ohm, at 27 C,
# and 10 units over 12 level units of 12835.31 Ohm
RS_R1_CODE_0 = (23.0 + 32.0 * 1023.680 / 6493.977) / 10.0
R1_RLS_27 = 10.0 * 6493.9769 / (12.0 * 12835.3125)
TERMS = {"VR1_G0": 1.43, "VR1_G1": 0.18, "VR1_G2": 0.24,
         "VLS_G0": 1.60, "VLS_G1": 0.21, "VLS_G2": -0.05,
         "VSG_VX": 0.40, "VSG_VSG0": 0.38, "VSG_ETA": 6.2}
DROPOUT = {"VDD_MIN": 0.66, "VDD_MIN_TC1": 5.0e-4, "VDD_MIN_TC2": 4.0e-7}


def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value} is not {expected} within {tolerance}"


def raises(function, *args):
    try:
        function(*args)
    except (model.ModelError, model.MeasureError):
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def probes_of(terms):
    probes = {}
    for temp in model.FIT_TEMPS:
        vr1 = sum(a * b for a, b in zip(model.r1_basis(temp, CONSTANTS),
                                        (terms["VR1_G0"], terms["VR1_G1"], terms["VR1_G2"])))
        vls = sum(a * b for a, b in zip(model.r1_basis(temp, CONSTANTS),
                                        (terms["VLS_G0"], terms["VLS_G1"], terms["VLS_G2"])))
        vsg = sum(a * b for a, b in zip(model.vsg_basis(temp, CONSTANTS),
                                        (terms["VSG_VX"], terms["VSG_VSG0"], terms["VSG_ETA"])))
        probes[temp] = {"vr1": vr1, "vsg": vsg, "vls": vls}
    return probes


# ------------------------------------------------------------------------------
# Constants and fit
# ------------------------------------------------------------------------------
def test_constants_read_from_the_model():
    constants = model.model_constants(os.path.join(ROOT, model.MODEL))
    assert sorted(constants) == sorted(CONSTANTS), constants
    for name, value in CONSTANTS.items():
        close(constants[name], value, 1e-12 * abs(value))


def test_constants_missing_fail(tmp=os.path.join(ROOT, "build", "test_model_fit")):
    os.makedirs(tmp, exist_ok=True)
    path = os.path.join(tmp, "no_constants.sv")
    with open(path, "w") as handle:
        handle.write("module vref_model #(parameter real N = 8.0) ();\nendmodule\n")
    raises(model.model_constants, path)


def test_constants_with_arithmetic_and_comments():
    tmp = os.path.join(ROOT, "build", "test_model_fit")
    os.makedirs(tmp, exist_ok=True)
    path = os.path.join(tmp, "arithmetic.sv")
    with open(path, "w") as handle:
        handle.write("module vref_model #(\n"
                     "  parameter real N = 8.0,  // a comment, with a comma\n"
                     "  parameter real K = 2.0 / 3.0,\n"
                     "  parameter real R1_UNITS = 10.0, parameter real RLS_UNITS = 12.0,\n"
                     "  parameter real RSB_UNITS = 23.0,\n"
                     "  parameter int  RSB_FIXED = 0, parameter int SEGMENTS = 64,\n"
                     "  parameter real UNIT_BODY = 260.0 * 30.0\n"
                     "                           / 1.212,\n"
                     "  parameter real SEGMENT_BODY = 260.0 * 4.5 / (1.2 + 0.012),\n"
                     "  parameter real UNIT_CONTACTS = 2.0 * 35.0 / 1.2, parameter real BODY_TC1 = 170.0e-6,\n"
                     "  parameter real LEVEL_BODY = 260.0 * 25.0 / 0.512, parameter real LEVEL_CONTACTS = 140.0,\n"
                     "  parameter real BODY_TC2 = 0.4e-6, parameter real CONTACT_TC1 = -950.0e-6,\n"
                     "  parameter real RPPD_TNOM_C = 27.0,\n"
                     "  parameter real T0_C = -(-27.0)\n"
                     ") ();\nendmodule\n")
    constants = model.model_constants(path)
    for name, value in CONSTANTS.items():
        close(constants[name], value, 1e-12 * abs(value))


def test_constants_not_plain_arithmetic_fail():
    tmp = os.path.join(ROOT, "build", "test_model_fit")
    os.makedirs(tmp, exist_ok=True)
    for default in ("$ln(8.0)", "2.0 / 0.0", "8.0 *", "N0"):
        path = os.path.join(tmp, "garbled.sv")
        with open(path, "w") as handle:
            handle.write(f"module vref_model #(parameter real N = {default}) ();\nendmodule\n")
        raises(model.model_constants, path)


def test_summing_ratio_at_the_codes():
    # 23 units, then 32 + code segments; segment over unit 1023.68 / 6493.98
    # at 27 C, 0.1581945 at -40 C and 0.1571388 at 85 C (the kit's model, 1 uA
    # through each in ngspice)
    close(model.rs_r1(CONSTANTS, 0, 27.0), RS_R1_CODE_0, 1e-6)
    close(model.rs_r1(CONSTANTS, -32, 27.0), 2.3, 1e-6)
    close(model.rs_r1(CONSTANTS, 31, 27.0), 2.3 + 6.3 * 0.1576353, 1e-6)
    close(model.rs_r1(CONSTANTS, 1, 27.0) - model.rs_r1(CONSTANTS, 0, 27.0), 0.01576353, 1e-8)
    close(model.rs_r1(CONSTANTS, 0, -40.0), 2.3 + 3.2 * 0.1581945, 1e-6)
    close(model.rs_r1(CONSTANTS, 0, 85.0), 2.3 + 3.2 * 0.1571388, 1e-6)


def test_summing_ratio_falls_with_temperature():
    # the contacts' share of a segment falls when hot, so RS/R1 does
    cold, hot = (model.rs_r1(CONSTANTS, 31, t) for t in (-40.0, 85.0))
    close((hot - cold) / model.rs_r1(CONSTANTS, 31, 27.0) / 125.0 * 1e6, -16.16, 0.05)


def test_level_shift_ratio_counts_the_contacts():
    # 10 units over 12 level units, 1.2 % above the 250 over 600 squares
    close(model.r1_rls(CONSTANTS, 27.0), R1_RLS_27, 1e-7)
    close(model.r1_rls(CONSTANTS, -40.0), 10.0 * 6435.944 / (12.0 * 12722.42), 1e-6)
    close(model.r1_rls(CONSTANTS, 85.0), 10.0 * 6562.878 / (12.0 * 12969.86), 1e-6)
    close(model.r1_rls(CONSTANTS, 27.0) / (250.0 / 600.0), 1.0119, 2e-4)


def test_summing_ratio_outside_the_range_fails():
    raises(model.rs_r1, CONSTANTS, 32, 27.0)
    raises(model.rs_r1, CONSTANTS, -33, 27.0)
    raises(model.rs_r1, CONSTANTS, 0.5, 27.0)


def test_fit_recovers_the_terms():
    fitted = model.fit_temperature_terms(probes_of(TERMS), CONSTANTS)
    for name, value in TERMS.items():
        close(fitted[name], value, 1e-9)


def test_fit_passes_through_the_probes():
    probes = probes_of(TERMS)
    fitted = model.fit_temperature_terms(probes, CONSTANTS)
    # RS/R1 and R1/Rls at -40, 27 and 85 C from 1 uA through each resistor
    ratios = {-40.0: (2.3 + 3.2 * 0.1581945, 10.0 * 6435.944 / (12.0 * 12722.42)),
              27.0: (RS_R1_CODE_0, R1_RLS_27),
              85.0: (2.3 + 3.2 * 0.1571388, 10.0 * 6562.878 / (12.0 * 12969.86))}
    for temp, values in probes.items():
        rs_r1, r1_rls = ratios[temp]
        summed = 2.0 / 3.0 * rs_r1 * (values["vr1"] + r1_rls * values["vls"])
        close(model.static_vref(fitted, CONSTANTS, temp), values["vsg"] + summed, 1e-6)


def test_level_shift_counts_in_the_output_current():
    # without Vls the output leg would carry two thirds of the M2 leg alone
    probes = probes_of(TERMS)
    fitted = model.fit_temperature_terms(probes, CONSTANTS)
    values = probes[27.0]
    without = values["vsg"] + 2.0 / 3.0 * RS_R1_CODE_0 * values["vr1"]
    assert model.static_vref(fitted, CONSTANTS, 27.0) - without > 0.02


def test_ratio_slip_shows_as_error():
    # RS two units short: the circuit has RS/R1 = 2.6, the model keeps 2.8
    probes = probes_of(TERMS)
    fitted = model.fit_temperature_terms(probes, CONSTANTS)
    values = probes[27.0]
    circuit = values["vsg"] + 2.0 / 3.0 * 2.6 * (values["vr1"] + R1_RLS_27 * values["vls"])
    assert abs(model.static_vref(fitted, CONSTANTS, 27.0) - circuit) > 2e-3


def test_probes_read_off_the_sweep():
    temps = [-40.0 + step for step in range(126)]
    table = {"temp-sweep": temps, "vr1": [0.06 + 1e-4 * t for t in temps],
             "vsg": [0.37 - 1e-3 * t for t in temps], "vls": [0.07] * 126, "vref": [0.54] * 126}
    probes = model.probes_at(table)
    assert sorted(probes) == sorted(model.FIT_TEMPS)
    close(probes[-40.0]["vr1"], 0.056, 1e-12)
    close(probes[85.0]["vsg"], 0.285, 1e-12)
    close(probes[27.0]["vls"], 0.07, 1e-12)


def test_probes_without_a_fit_temperature_fail():
    temps = [-40.0 + 2.0 * step for step in range(63)]
    table = {"temp-sweep": temps, "vr1": [0.06] * 63, "vsg": [0.37] * 63, "vls": [0.07] * 63, "vref": [0.54] * 63}
    raises(model.probes_at, table)


def test_probes_of_a_dead_core_fail():
    temps = [-40.0 + step for step in range(126)]
    table = {"temp-sweep": temps, "vr1": [1e-4] * 126, "vsg": [0.37] * 126, "vls": [0.07] * 126, "vref": [0.54] * 126}
    raises(model.probes_at, table)


def test_deck_log_with_an_error_fails():
    model.check_log("probes", "Doing analysis at TEMP = 27.000000\nNote: Transient op finished successfully\n")
    raises(model.check_log, "probes", "Error: no such vector vr1\n")


# ------------------------------------------------------------------------------
# Supply and start-up terms
# ------------------------------------------------------------------------------
def test_line_slope():
    supplies = [1.32 - 0.01 * k for k in range(50)]
    vref = [0.53 + 0.002 * (s - 1.2) for s in supplies]
    close(model.line_slope(supplies, vref), 0.002, 1e-9)


def test_startup_terms_of_a_first_order_rise():
    delay, tau, start = 2e-6, 3e-6, 5e-6
    time = [k * 20e-9 for k in range(5000)]
    en = [0.0 if t < start else 1.2 for t in time]
    vref = [0.07 if t < start + delay else 0.07 + 0.46 * (1 - math.exp(-(t - start - delay) / tau)) for t in time]
    terms = model.startup_terms(time, en, vref, 1.2)
    close(terms["DELAY_NS"], delay * 1e9, 30.0)
    close(terms["TAU_NS"], tau * 1e9, 30.0)


def test_startup_terms_refuse_a_dead_output():
    time = [k * 20e-9 for k in range(5000)]
    en = [0.0 if t < 5e-6 else 1.2 for t in time]
    raises(model.startup_terms, time, en, [0.07] * len(time), 1.2)


# ------------------------------------------------------------------------------
# Dropout law
# ------------------------------------------------------------------------------
def test_dropout_law_by_hand():
    # 0.66 - 67 x 0.5 mV + 67^2 x 0.4 uV and 0.66 + 58 x 0.5 mV + 58^2 x 0.4 uV
    close(model.dropout_law(DROPOUT, CONSTANTS, -40.0), 0.6282956, 1e-9)
    close(model.dropout_law(DROPOUT, CONSTANTS, 85.0), 0.6903456, 1e-9)
    close(model.dropout_law(DROPOUT, CONSTANTS, 27.0), 0.66, 1e-12)


def test_dropout_fit_recovers_the_law():
    points = {t: model.dropout_law(DROPOUT, CONSTANTS, t) for t in model.DROPOUT_FIT_TEMPS}
    fitted = model.fit_dropout(points, CONSTANTS)
    for name, value in DROPOUT.items():
        close(fitted[name], value, 1e-12)


def test_dropout_fit_ignores_the_compared_points():
    points = {t: model.dropout_law(DROPOUT, CONSTANTS, t) for t in model.DROPOUT_FIT_TEMPS}
    points.update({t: 1.0 for t in model.DROPOUT_CHECK_TEMPS})
    fitted = model.fit_dropout(points, CONSTANTS)
    close(fitted["VDD_MIN_TC1"], DROPOUT["VDD_MIN_TC1"], 1e-12)


def test_dropout_is_compared_away_from_its_fit():
    assert not set(model.DROPOUT_FIT_TEMPS) & set(model.DROPOUT_CHECK_TEMPS)
    assert set(model.DROPOUT_CHECK_TEMPS) == {-40.0, 85.0}


def test_dropout_fit_without_a_point_fails():
    points = {t: 0.66 for t in model.DROPOUT_FIT_TEMPS}
    del points[model.DROPOUT_FIT_TEMPS[0]]
    raises(model.fit_dropout, points, CONSTANTS)


def test_dropout_error_takes_the_worse_end_in_both_orders():
    transistors = {-40.0: 0.632, 85.0: 0.695}
    close(model.dropout_error_mv({-40.0: 0.6335, 85.0: 0.6955}, transistors), 1.5, 1e-9)
    close(model.dropout_error_mv({-40.0: 0.6325, 85.0: 0.6935}, transistors), 1.5, 1e-9)


def test_dropout_error_without_an_end_fails():
    raises(model.dropout_error_mv, {-40.0: 0.632}, {-40.0: 0.632, 85.0: 0.695})
    raises(model.dropout_error_mv, {-40.0: 0.632, 85.0: 0.695}, {85.0: 0.695})


def supply_text(edges, step=1e-4, top=0.9, bottom=0.5):
    lines = []
    for temp, edge in edges.items():
        count = round((top - bottom) / step)
        for index in range(count + 1):
            supply = top - step * index
            vref = 0.53 + 0.001 * (supply - 0.9) if supply >= edge else 0.0
            lines.append(f"supply temp={temp:.1f} vdd={supply:.7f} vref={vref:.9f}")
    return "\n".join(lines) + "\nsweep done\n"


def test_model_dropout_read_from_its_supply_sweeps():
    dropouts = model.parse_model_dropout(supply_text({-40.0: 0.63205, 85.0: 0.69505}))
    # the edge lies about 1 % of a step below the last point that holds the output
    close(dropouts[-40.0], 0.6321 - 0.95e-6, 1e-7)
    close(dropouts[85.0], 0.6951 - 0.95e-6, 1e-7)


def test_model_dropout_garbled_fails():
    raises(model.parse_model_dropout, supply_text({-40.0: 0.632}))
    raises(model.parse_model_dropout, supply_text({-40.0: 0.632, 85.0: 0.695, 27.0: 0.664}))
    raises(model.parse_model_dropout, supply_text({-40.0: 0.632, 85.0: 0.695}).replace("vref=0.000000000", "vref=nan", 1))
    raises(model.parse_model_dropout, supply_text({-40.0: 0.3, 85.0: 0.695}))
    raises(model.parse_model_dropout, "sweep done\n")


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------
def sweep_text(temps, codes=model.COMPARE_CODES):
    lines = [f"code={code} temp={t:.1f} vref={0.534 + 0.0007 * code:.9f}" for code in codes for t in temps]
    return "\n".join(lines) + "\nsweep done\n"


def test_model_sweep_parsed():
    sweeps = model.parse_model_sweep(sweep_text(model.SWEEP_TEMPS))
    assert sorted(sweeps) == [-32, 0, 31]
    for code, sweep in sweeps.items():
        assert sorted(sweep) == model.SWEEP_TEMPS
        close(sweep[25.0], 0.534 + 0.0007 * code, 1e-12)


def test_model_sweep_short_or_unfinished_fails():
    raises(model.parse_model_sweep, sweep_text(model.SWEEP_TEMPS[:-1]))
    raises(model.parse_model_sweep, sweep_text(model.SWEEP_TEMPS).replace("sweep done", ""))
    raises(model.parse_model_sweep, sweep_text(model.SWEEP_TEMPS).replace("vref=0.534000000", "vref=nan", 1))
    raises(model.parse_model_sweep, sweep_text(model.SWEEP_TEMPS, (-32, 0)))
    raises(model.parse_model_sweep, sweep_text(model.SWEEP_TEMPS, (-32, 0, 31, 5)))
    raises(model.parse_model_sweep, "")


def test_largest_error():
    transistors = {t: 0.534 for t in model.SWEEP_TEMPS}
    sweep = dict(transistors)
    sweep[60.0] = 0.5355
    close(model.largest_error_mv(sweep, transistors), 1.5, 1e-9)
    del transistors[60.0]
    raises(model.largest_error_mv, sweep, transistors)


def line_sweep(slope_uv, offset=0.534):
    return {t: offset + slope_uv * 1e-6 * t for t in model.SWEEP_TEMPS}


def test_chord_slope():
    # 125 C at +8 uV/C, then a bow with equal ends that leaves no chord
    close(model.chord_slope_uv(line_sweep(8.0)), 8.0, 1e-9)
    close(model.chord_slope_uv(line_sweep(-3.0)), -3.0, 1e-9)
    bowed = {t: 0.534 - 0.8e-6 * (t - 22.5) ** 2 for t in model.SWEEP_TEMPS}
    close(model.chord_slope_uv(bowed), 0.0, 1e-9)
    raises(model.chord_slope_uv, {t: 0.534 for t in model.SWEEP_TEMPS[1:]})


def test_code_errors_take_each_code_and_both_orders():
    transistors = {-32: line_sweep(-40.0, 0.52), 0: line_sweep(1.0), 31: line_sweep(45.0, 0.55)}
    model_sweeps = {-32: line_sweep(-37.5, 0.52), 0: line_sweep(1.0, 0.5346), 31: line_sweep(45.0, 0.55)}
    errors = model.code_errors(model_sweeps, transistors)
    close(errors[-32][1], 2.5, 1e-9)
    close(errors[0][0], 0.6, 1e-9)
    close(errors[31][0], 0.0, 1e-12)
    # a model slope 2.5 uV/C low at -32 reads as 2.5 uV/C as well
    swapped = model.code_errors(transistors, model_sweeps)
    close(swapped[-32][1], 2.5, 1e-9)
    close(swapped[0][0], 0.6, 1e-9)
    # the two lines at -32 cross at 0 C, so the error is 2.5 uV/C x 85 C
    close(errors[-32][0], 0.2125, 1e-9)


def test_code_errors_without_a_code_fail():
    sweeps = {code: line_sweep(1.0) for code in model.COMPARE_CODES}
    short = {code: sweep for code, sweep in sweeps.items() if code != 31}
    raises(model.code_errors, short, sweeps)
    raises(model.code_errors, sweeps, short)


def test_code_figure_names():
    assert [model.code_figure(code) for code in (-32, 0, 31)] == ["m32", "0", "p31"]


def table_of_pins(code, high=0.9, temps=3):
    pins = [(code >> bit) & 1 for bit in range(6)]
    table = {"temp-sweep": [85.0 - 5.0 * n for n in range(temps)]}
    for bit, level in enumerate(pins):
        table[f"v(trim{bit})"] = [high * level] * temps
    return table


def test_pin_code_read_back():
    for code in (-32, -1, 0, 1, 7, -9, 31):
        assert model.pin_code(table_of_pins(code)) == code, code


def test_pin_code_of_bad_levels_fails():
    table = table_of_pins(5)
    table["v(trim1)"] = [0.45] * 3
    raises(model.pin_code, table)
    table = table_of_pins(5)
    table["v(trim2)"] = [0.9, 0.9, 0.0]
    raises(model.pin_code, table)
    table = table_of_pins(5)
    del table["v(trim4)"]
    raises(model.pin_code, table)


def test_code_lines_set_every_pin():
    lines = model.code_lines(-7)
    assert lines[:2] == ["let high = @vsupply[dc]", "let unsigned = -7 + 64"]
    # -7 + 64 = 57 = 111001, the two's complement of -7 on six pins
    unsigned = 57
    for bit in range(6):
        line = [line for line in lines if line.startswith(f"alter vtrim{bit} ")]
        assert len(line) == 1
        level = (unsigned // 2 ** bit) - 2 * (unsigned // 2 ** (bit + 1))
        assert level == [1, 0, 0, 1, 1, 1][bit]


def sweep_model(terms=None):
    """The compiled model's sweeps from the project's root, with TERMS or, without them, its defaults."""
    folder = os.path.join(ROOT, "build", "test_model_fit")
    os.makedirs(folder, exist_ok=True)
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return model.run_model(folder, model.write_fit(folder, terms) if terms else None)
    finally:
        os.chdir(cwd)


def assert_dropout_follows(dropouts, law_terms):
    # the model's sweeps step by 0.1 mV, so the edge reads up to a step high
    for temp in model.DROPOUT_CHECK_TEMPS:
        law = model.dropout_law(law_terms, CONSTANTS, temp)
        assert law - 2e-6 <= dropouts[temp] <= law + 1e-4, (temp, dropouts[temp], law)


def test_fit_file_compiles_into_the_sweep():
    # the override list that write_fit writes must compile and take effect
    terms = dict(TERMS, LINE_SLOPE=0.001, VDD_FIT=1.2, DELAY_NS=2000.0, TAU_NS=2300.0, **DROPOUT)
    sweeps, dropouts = sweep_model(terms)
    for code in model.COMPARE_CODES:
        for temp in model.SWEEP_TEMPS:
            close(sweeps[code][temp], model.static_vref(terms, CONSTANTS, temp, code), 2e-9)
    assert_dropout_follows(dropouts, DROPOUT)


def test_model_without_a_fit_runs_on_its_defaults():
    # the model as shipped: no override list, so its own dropout defaults hold
    defaults = model.model_constants(os.path.join(ROOT, model.MODEL), ("VDD_MIN", "VDD_MIN_TC1", "VDD_MIN_TC2"))
    _, dropouts = sweep_model()
    assert os.path.exists(os.path.join(ROOT, "build", "test_model_fit", "model_defaults.log"))
    assert_dropout_follows(dropouts, defaults)


def test_command_refuses_to_run_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Solver fallback
# ------------------------------------------------------------------------------
# A stand-in ngspice on the PATH fails every deck that asks for KLU, and with
# "fail everything" in the deck fails Sparse too.
FAKE_NGSPICE = """#!/bin/sh
if grep -q 'option klu' "$2" || grep -q 'fail everything' "$2"; then
  echo "doAnalyses: Timestep too small"; exit 1
fi
echo "solved $2"
"""


def with_fake_ngspice(function):
    folder = os.path.join(ROOT, "build", "test_model_fit", "fake")
    os.makedirs(folder, exist_ok=True)
    fake = os.path.join(folder, "ngspice")
    with open(fake, "w") as handle:
        handle.write(FAKE_NGSPICE)
    os.chmod(fake, 0o755)
    saved = os.environ["PATH"]
    os.environ["PATH"] = folder + os.pathsep + saved
    try:
        return function(folder)
    finally:
        os.environ["PATH"] = saved


def test_deck_that_klu_stops_is_solved_with_sparse():
    def run(folder):
        text = f"title\n{model.SOLVER}\nR1 a 0 1\n.end\n"
        log = model.run_deck(folder, "probe", text)
        assert "solved" in log and "probe_sparse.sp" in log, log
        with open(os.path.join(folder, "probe_sparse.sp")) as handle:
            assert "klu" not in handle.read()
    with_fake_ngspice(run)


def test_deck_that_sparse_stops_too_fails():
    def run(folder):
        text = f"title fail everything\n{model.SOLVER}\nR1 a 0 1\n.end\n"
        raises(model.run_deck, folder, "probe", text)
    with_fake_ngspice(run)
