# ==============================================================================
# test_model_fit.py -- known-answer tests of the model's fit
# ==============================================================================
import math
import os
import subprocess
import sys

import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEGMENT_UNIT = (260.0 * 3.2 / 1.206 + 2.0 * 35.0 / 1.206) / (260.0 * 30.0 / 1.206 + 2.0 * 35.0 / 1.206)
CONSTANTS = {"N": 8.0, "K": 2.0 / 3.0, "R1_RLS": 250.0 / 600.0, "R1_UNITS": 10.0, "RSB_UNITS": 24.0,
             "RSB_FIXED": 3.0, "SEGMENTS": 64.0, "SEGMENT_UNIT": SEGMENT_UNIT, "T0_C": 27.0}
RS_R1_CODE_0 = (24.0 + 35.0 * SEGMENT_UNIT) / 10.0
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
    assert constants == CONSTANTS, constants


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
                     "  parameter real R1_RLS = 250.0 / 600.0,\n"
                     "  parameter real R1_UNITS = 10.0, parameter real RSB_UNITS = 24.0,\n"
                     "  parameter int  RSB_FIXED = 3, parameter int SEGMENTS = 64,\n"
                     "  parameter real SEGMENT_UNIT = (260.0 * 3.2 / 1.206 + 2.0 * 35.0 / 1.206)\n"
                     "                              / (260.0 * 30.0 / 1.206 + 2.0 * 35.0 / 1.206),\n"
                     "  parameter real T0_C = -(-27.0)\n"
                     ") ();\nendmodule\n")
    constants = model.model_constants(path)
    for name, value in CONSTANTS.items():
        close(constants[name], value, 1e-15)


def test_constants_not_plain_arithmetic_fail():
    tmp = os.path.join(ROOT, "build", "test_model_fit")
    os.makedirs(tmp, exist_ok=True)
    for default in ("$ln(8.0)", "2.0 / 0.0", "8.0 *", "N0"):
        path = os.path.join(tmp, "garbled.sv")
        with open(path, "w") as handle:
            handle.write(f"module vref_model #(parameter real N = {default}) ();\nendmodule\n")
        raises(model.model_constants, path)


def test_summing_ratio_at_the_codes():
    # 24 units, then 3 + 32 + code segments of 747.9 Ohm over units of 6525.7 Ohm
    close(model.rs_r1(CONSTANTS, 0), 2.801144, 1e-6)
    close(model.rs_r1(CONSTANTS, -32), 2.434384, 1e-6)
    close(model.rs_r1(CONSTANTS, 31), 3.156442, 1e-6)
    close(model.rs_r1(CONSTANTS, 1) - model.rs_r1(CONSTANTS, 0), 0.0114612, 1e-7)


def test_summing_ratio_outside_the_range_fails():
    raises(model.rs_r1, CONSTANTS, 32)
    raises(model.rs_r1, CONSTANTS, -33)
    raises(model.rs_r1, CONSTANTS, 0.5)


def test_fit_recovers_the_terms():
    fitted = model.fit_temperature_terms(probes_of(TERMS), CONSTANTS)
    for name, value in TERMS.items():
        close(fitted[name], value, 1e-9)


def test_fit_passes_through_the_probes():
    probes = probes_of(TERMS)
    fitted = model.fit_temperature_terms(probes, CONSTANTS)
    for temp, values in probes.items():
        summed = 2.0 / 3.0 * RS_R1_CODE_0 * (values["vr1"] + 250.0 / 600.0 * values["vls"])
        close(model.static_vref(fitted, CONSTANTS, temp), values["vsg"] + summed, 1e-12)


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
    circuit = values["vsg"] + 2.0 / 3.0 * 2.6 * (values["vr1"] + 250.0 / 600.0 * values["vls"])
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
def sweep_text(temps):
    return "\n".join(f"temp={t:.1f} vref=0.534000000" for t in temps) + "\nsweep done\n"


def test_model_sweep_parsed():
    sweep = model.parse_model_sweep(sweep_text(model.SWEEP_TEMPS))
    assert sorted(sweep) == model.SWEEP_TEMPS


def test_model_sweep_short_or_unfinished_fails():
    raises(model.parse_model_sweep, sweep_text(model.SWEEP_TEMPS[:-1]))
    raises(model.parse_model_sweep, sweep_text(model.SWEEP_TEMPS).replace("sweep done", ""))
    raises(model.parse_model_sweep, sweep_text(model.SWEEP_TEMPS).replace("vref=0.534000000", "vref=nan", 1))


def test_largest_error():
    transistors = {t: 0.534 for t in model.SWEEP_TEMPS}
    sweep = dict(transistors)
    sweep[60.0] = 0.5355
    close(model.largest_error_mv(sweep, transistors), 1.5, 1e-9)
    del transistors[60.0]
    raises(model.largest_error_mv, sweep, transistors)


def test_fit_file_compiles_into_the_sweep():
    # the override list that write_fit writes must compile and take effect
    folder = os.path.join(ROOT, "build", "test_model_fit")
    os.makedirs(folder, exist_ok=True)
    terms = dict(TERMS, LINE_SLOPE=0.001, VDD_FIT=1.2, DELAY_NS=2000.0, TAU_NS=2300.0, **DROPOUT)
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        sweep, dropouts = model.run_model(folder, model.write_fit(folder, terms))
    finally:
        os.chdir(cwd)
    for temp in model.SWEEP_TEMPS:
        close(sweep[temp], model.static_vref(terms, CONSTANTS, temp), 2e-9)
    # the model's sweeps step by 0.1 mV, so the edge reads up to a step high
    for temp in model.DROPOUT_CHECK_TEMPS:
        law = model.dropout_law(DROPOUT, CONSTANTS, temp)
        assert law - 2e-6 <= dropouts[temp] <= law + 1e-4, (temp, dropouts[temp], law)


def test_command_refuses_to_run_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
