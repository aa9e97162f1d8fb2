# ==============================================================================
# test_model.py -- model testbench on the model and on a planted bug
# ==============================================================================
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")


def run_testbench(fault=None):
    """Copy model/ aside, apply a fault patch if given, and run tb_vref_model."""
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not installed, so the model testbench cannot run"
    with tempfile.TemporaryDirectory() as work:
        shutil.copytree(os.path.join(ROOT, "model"), os.path.join(work, "model"))

        if fault:
            with open(os.path.join(ROOT, "tests", "faults", fault)) as handle:
                patched = subprocess.run(["patch", "-p1", "-d", work], stdin=handle,
                                         capture_output=True, text=True)
            assert patched.returncode == 0, patched.stdout + patched.stderr

        simulation = os.path.join(work, "tb_vref_model")
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_vref_model", "-o", simulation,
                                   "model/vref_model.sv", "model/tb_vref_model.sv"],
                                  cwd=work, capture_output=True, text=True)
        assert compiled.returncode == 0, compiled.stdout + compiled.stderr

        result = subprocess.run(["vvp", "-n", simulation], cwd=work, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines(), result.stderr


def summary(lines):
    counts = [SUMMARY.fullmatch(line) for line in lines]
    counts = [(int(match[1]), int(match[2])) for match in counts if match]
    assert len(counts) == 1, f"expected one summary line, found {len(counts)}"
    return counts[0]


def test_model_passes_its_testbench():
    status, lines, errors = run_testbench()
    assert status == 0, "\n".join(lines) + errors
    passed, failed = summary(lines)
    assert lines[-1] == f"{passed} passed, 0 failed", lines[-1]
    assert passed > 0 and failed == 0
    assert not [line for line in lines if line.startswith("FAIL")]


def test_ignored_enable_is_caught():
    status, lines, errors = run_testbench("model_en_ignored.patch")
    assert status != 0, "the testbench exited 0 on a model that ignores en"
    _, failed = summary(lines)
    assert failed > 0, "the testbench reported no failure on a model that ignores en"
    assert [line for line in lines if line.startswith("FAIL ")]


def test_free_running_steps_are_caught():
    status, lines, errors = run_testbench("model_steps_forever.patch")
    assert status != 0, "the testbench exited 0 on a model that never stops stepping"
    failures = [line for line in lines if line.startswith("FAIL ")]
    quiet = [line for line in failures if "_quiet:" in line]
    # A free-running wake-up may also land inside a one-update window.
    others = [line for line in failures if "_quiet:" not in line and "_one_update:" not in line]
    assert quiet and not others, "\n".join(failures)
