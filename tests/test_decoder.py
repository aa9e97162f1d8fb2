# ==============================================================================
# test_decoder.py -- trim decoder testbench, its figure and planted bugs
# ==============================================================================
import os
import shutil
import subprocess
import sys
import tempfile

import decoder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CLEAN = ["PASS defined code -32", "PASS coarse code -32", "PASS fine code -32", "3 passed, 0 failed"]
FAILING = ["PASS defined code -31", "FAIL coarse code -31: coarse_n 11111101, expected 11111110",
           "FAIL fine code -31: fine_n 11111011, expected 11111101", "1 passed, 2 failed"]

# model stand-ins with the model's ports, for orders that the real model never shows
FALLING_MODEL = """`timescale 1ns/1ps
module vref_model (input real vdd, input real temp_c, input logic en,
                   input logic [5:0] trim, output real vref);
  always @(en, trim) vref = en === 1'b1 ? 0.54 - 0.001 * $signed(trim) : 0.0;
endmodule
"""
FLAT_MODEL = """`timescale 1ns/1ps
module vref_model (input real vdd, input real temp_c, input logic en,
                   input logic [5:0] trim, output real vref);
  always @(en, trim) vref = en === 1'b1 ? 0.54 : 0.0;
endmodule
"""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def refused(lines, status):
    try:
        decoder.failures(lines, status)
    except decoder.LogError:
        return
    raise AssertionError("decoder.failures accepted a broken log")


def run_main(text, status):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "tb.log")
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "decoder.py"),
                                 path, str(status)], capture_output=True, text=True)
    return result.returncode, result.stdout


def run_testbench(fault=None, edit=None, model=None):
    """Copy rtl/ and model/ aside, plant a bug if given, and run tb_trim_decoder."""
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not installed, so the decoder testbench cannot run"
    with tempfile.TemporaryDirectory() as work:
        for folder in ("rtl", "model"):
            shutil.copytree(os.path.join(ROOT, folder), os.path.join(work, folder))

        if fault:
            with open(os.path.join(ROOT, "tests", "faults", fault)) as handle:
                patched = subprocess.run(["patch", "-p1", "-d", work], stdin=handle,
                                         capture_output=True, text=True)
            assert patched.returncode == 0, patched.stdout + patched.stderr
        if edit:
            path = os.path.join(work, "rtl", "trim_decoder.sv")
            with open(path) as handle:
                text = handle.read()
            old, new = edit
            assert old in text, f"the decoder no longer holds {old!r}"
            with open(path, "w") as handle:
                handle.write(text.replace(old, new))
        if model:
            with open(os.path.join(work, "model", "vref_model.sv"), "w") as handle:
                handle.write(model)

        simulation = os.path.join(work, "tb_trim_decoder")
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_trim_decoder", "-o", simulation,
                                   "rtl/trim_decoder.sv", "model/vref_model.sv", "rtl/tb_trim_decoder.sv"],
                                  cwd=work, capture_output=True, text=True)
        assert compiled.returncode == 0, compiled.stdout + compiled.stderr
        result = subprocess.run(["vvp", "-n", simulation], cwd=work, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    return decoder.failures(lines, result.returncode), lines


# ------------------------------------------------------------------------------
# Failure count
# ------------------------------------------------------------------------------
def test_clean_and_failing_logs():
    assert decoder.failures(CLEAN, 0) == 0
    assert decoder.failures(FAILING, 1) == 2


def test_summary_must_end_the_log_once():
    refused(CLEAN[:-1], 0)
    refused(CLEAN[-1:] + CLEAN[:-1], 0)
    refused(CLEAN + ["3 passed, 0 failed"], 0)
    refused([], 0)
    refused(["0 passed, 0 failed"], 0)


def test_summary_must_count_the_log():
    refused(CLEAN[:-1] + ["4 passed, 0 failed"], 0)
    refused(FAILING[:-1] + ["1 passed, 1 failed"], 1)
    refused(CLEAN[:-1] + ["FAIL fine code 0: x"] + ["3 passed, 0 failed"], 0)


def test_exit_status_must_agree():
    refused(CLEAN, 1)
    refused(FAILING, 0)


def test_main_prints_the_figure_and_fails_on_failures():
    assert run_main("\n".join(CLEAN) + "\n", 0) == (0, "failed = 0\n")
    assert run_main("\n".join(FAILING) + "\n", 1) == (1, "failed = 2\n")


def test_main_prints_nothing_without_a_log():
    assert run_main(None, 0) == (1, "")
    assert run_main("\n".join(CLEAN[:-1]) + "\n", 0) == (1, "")
    assert run_main("\n".join(CLEAN) + "\n", "none") == (1, "")


# ------------------------------------------------------------------------------
# Testbench on the decoder and on planted bugs
# ------------------------------------------------------------------------------
def test_decoder_passes_its_testbench():
    failed, lines = run_testbench()
    assert failed == 0
    assert lines[-1] == "382 passed, 0 failed", lines[-1]


def test_swapped_fine_selects_are_caught():
    failed, lines = run_testbench(fault="fine_selects_swapped.patch")
    failures = [line for line in lines if line.startswith("FAIL ")]
    assert failed == 16 and len(failures) == 16
    assert all(line.startswith("FAIL fine code ") for line in failures), failures
    assert any(line.startswith("FAIL fine code -31:") for line in failures)


def test_unknown_select_is_caught():
    edit = ("fine_n[tap]     = 1'b0;", "fine_n[tap]     = 1'b0;\n    if (trim == 6'd5) fine_n[0] = 1'bx;")
    failed, lines = run_testbench(edit=edit)
    failures = [line for line in lines if line.startswith("FAIL ")]
    assert [line.split(":")[0] for line in failures] == ["FAIL defined code 5", "FAIL fine code 5"], failures


def test_falling_or_flat_model_is_caught():
    for model in (FALLING_MODEL, FLAT_MODEL):
        failed, lines = run_testbench(model=model)
        failures = [line for line in lines if line.startswith("FAIL ")]
        assert failed == 3 * 63 and all(line.startswith("FAIL rise code ") for line in failures)
