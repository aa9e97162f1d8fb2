# ==============================================================================
# test_flow.py -- known-answer tests of the decoder flow's figures
# ==============================================================================
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("flow_figures", os.path.join(ROOT, "flow", "figures.py"))
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

ROUTE = {"detailedroute__route__drc_errors__iter:0": 18, "detailedroute__route__drc_errors": 0}
REPORT = {"finish__design__instance__count__stdcell": 24,
          "finish__design__instance__area__stdcell": 206.842,
          "finish__design__instance__count": 24}
TIMING = {"slow": "setup_slack_ns 10.5516\nhold_slack_ns 8.6464\n",
          "fast": "Warning: a note\nhold_slack_ns 8.2688\nsetup_slack_ns 11.3929\n"}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def refused(route, report, timing):
    try:
        figures.figures(route, report, timing)
    except figures.FlowError:
        return
    raise AssertionError("figures accepted bad input")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_main(route, report, timing):
    with tempfile.TemporaryDirectory() as folder:
        paths = [write(folder, "route.json", route), write(folder, "final.json", report),
                 write(folder, "slow.log", timing["slow"]), write(folder, "fast.log", timing["fast"])]
        result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "figures.py"), *paths],
                                capture_output=True, text=True)
    return result.returncode, result.stdout


# ------------------------------------------------------------------------------
# Figures from the flow's metrics and timing
# ------------------------------------------------------------------------------
def test_figures_of_a_clean_route():
    found = figures.figures(ROUTE, REPORT, TIMING)
    assert list(found) == ["drc_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                           "setup_slack_fast_ns", "hold_slack_fast_ns", "cells", "area_um2"]
    assert found["drc_violations"] == 0
    assert (found["setup_slack_slow_ns"], found["hold_slack_slow_ns"]) == (10.5516, 8.6464)
    assert (found["setup_slack_fast_ns"], found["hold_slack_fast_ns"]) == (11.3929, 8.2688)
    assert (found["cells"], found["area_um2"]) == (24, 206.842)


def test_violations_and_negative_slack_pass_through():
    timing = dict(TIMING, slow="setup_slack_ns -0.2500\nhold_slack_ns 8.6\n")
    found = figures.figures(dict(ROUTE, **{"detailedroute__route__drc_errors": 3}), REPORT, timing)
    assert found["drc_violations"] == 3
    assert found["setup_slack_slow_ns"] == -0.25


def test_missing_or_broken_metrics_fail():
    refused({}, REPORT, TIMING)
    refused({"detailedroute__route__drc_errors": "none"}, REPORT, TIMING)
    refused({"detailedroute__route__drc_errors": -1}, REPORT, TIMING)
    refused(ROUTE, {"finish__design__instance__area__stdcell": 206.8}, TIMING)
    refused(ROUTE, dict(REPORT, **{"finish__design__instance__count__stdcell": 0}), TIMING)
    refused([], REPORT, TIMING)


def test_missing_unconstrained_or_repeated_slack_fails():
    refused(ROUTE, REPORT, {"slow": TIMING["slow"]})
    refused(ROUTE, REPORT, dict(TIMING, fast="setup_slack_ns 11.4\n"))
    refused(ROUTE, REPORT, dict(TIMING, fast="setup_slack_ns 1e+30\nhold_slack_ns 8.2\n"))
    refused(ROUTE, REPORT, dict(TIMING, fast="setup_slack_ns nan\nhold_slack_ns 8.2\n"))
    refused(ROUTE, REPORT, dict(TIMING, fast="setup_slack_ns 1\nsetup_slack_ns 2\nhold_slack_ns 8\n"))
    refused(ROUTE, REPORT, dict(TIMING, fast="setup_slack_ns ten\nhold_slack_ns 8\n"))


def test_main_prints_every_figure():
    status, output = run_main(json.dumps(ROUTE), json.dumps(REPORT), TIMING)
    assert status == 0
    assert output.splitlines() == ["drc_violations = 0", "setup_slack_slow_ns = 10.5516",
                                   "hold_slack_slow_ns = 8.6464", "setup_slack_fast_ns = 11.3929",
                                   "hold_slack_fast_ns = 8.2688", "cells = 24", "area_um2 = 206.842"]


def test_main_prints_nothing_from_garbled_input():
    status, output = run_main("{\"detailedroute", json.dumps(REPORT), TIMING)
    assert status != 0 and output == ""
    status, output = run_main(json.dumps(ROUTE), json.dumps(REPORT), dict(TIMING, slow=""))
    assert status != 0 and output == ""


# ------------------------------------------------------------------------------
# Slack from OpenSTA
# ------------------------------------------------------------------------------
# The case drives two outputs from one input, through one buffer and through
# two, with a 10 ns virtual clock, 2 ns at the input and 3 ns at the outputs.
PERIOD, INPUT, OUTPUT = 10.0, 2.0, 3.0
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "lib", "sg13g2_stdcell_slow_1p08V_125C.lib")
REFERENCE = """
read_liberty {library}
read_verilog {netlist}
link_design tiny
read_sdc {sdc}
{spef}
puts "[sta::worst_slack -max] [sta::worst_slack -min]"
"""


def sta(script, netlist, spef=""):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed, so the timing script cannot run"
    environment = dict(os.environ, TIMING_LIB=LIBRARY, TIMING_NETLIST=netlist, TIMING_TOP="tiny",
                       TIMING_SDC=os.path.join(CASES, "timing_tiny.sdc"), TIMING_SPEF=spef)
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script],
                          capture_output=True, text=True, env=environment)


def timing_script(netlist, spef=""):
    result = sta(os.path.join(ROOT, "flow", "timing.tcl"), netlist, spef)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures.slacks(result.stdout, "slow")


def underated(netlist, spef=""):
    """Worst setup and hold slack of the case with no derate."""
    with tempfile.TemporaryDirectory() as folder:
        script = write(folder, "reference.tcl", REFERENCE.format(
            library=LIBRARY, netlist=netlist, sdc=os.path.join(CASES, "timing_tiny.sdc"),
            spef=f"read_spef {spef}" if spef else ""))
        result = sta(script, netlist)
    assert result.returncode == 0, result.stdout + result.stderr
    setup, hold = (float(value) for value in result.stdout.split()[-2:])
    return setup, hold


def netlists(folder):
    """The case as written and with its outputs and buffers in the other order."""
    original = os.path.join(CASES, "timing_tiny.v")
    with open(original) as handle:
        text = handle.read()
    lines = text.splitlines()
    instances = [line for line in lines if line.strip().startswith("sg13g2_buf_1")]
    others = [line for line in lines if line not in instances and line.strip() != "endmodule"]
    swapped = "\n".join(others + instances[::-1] + ["endmodule", ""])
    swapped = re.sub(r"\(a, y_near, y_far\)", "(a, y_far, y_near)", swapped)
    return [original, write(folder, "timing_swapped.v", swapped)]


def test_slack_carries_the_derate_in_both_orders():
    with tempfile.TemporaryDirectory() as folder:
        for netlist in netlists(folder):
            setup_plain, hold_plain = underated(netlist)
            longest = PERIOD - INPUT - OUTPUT - setup_plain
            shortest = hold_plain - INPUT - OUTPUT
            assert 0.2 < shortest < longest < 3.0, (shortest, longest)
            setup, hold = timing_script(netlist)
            assert abs(setup - (PERIOD - INPUT - OUTPUT - 1.05 * longest)) <= 2e-4, setup
            assert abs(hold - (INPUT + OUTPUT + 0.95 * shortest)) <= 2e-4, hold


def test_parasitics_slow_the_two_buffer_path():
    spef = os.path.join(CASES, "timing_tiny.spef")
    netlist = os.path.join(CASES, "timing_tiny.v")
    setup_plain, _ = underated(netlist, spef)
    setup, _ = timing_script(netlist, spef)
    longest = PERIOD - INPUT - OUTPUT - setup_plain
    assert abs(setup - (PERIOD - INPUT - OUTPUT - 1.05 * longest)) <= 2e-4, setup
    assert setup < timing_script(netlist)[0] - 1.0, "0.3 pF between the buffers did not slow the path"


def test_missing_or_partial_parasitics_fail():
    netlist = os.path.join(CASES, "timing_tiny.v")
    with tempfile.TemporaryDirectory() as folder:
        assert sta(os.path.join(ROOT, "flow", "timing.tcl"), netlist,
                   os.path.join(folder, "none.spef")).returncode != 0
        with open(os.path.join(CASES, "timing_tiny.spef")) as handle:
            text = handle.read()
        partial = write(folder, "partial.spef", text[:text.index("*D_NET y_far")])
        result = sta(os.path.join(ROOT, "flow", "timing.tcl"), netlist, partial)
    assert result.returncode != 0
    assert "slack" not in result.stdout
