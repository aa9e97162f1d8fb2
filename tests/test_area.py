# ==============================================================================
# test_area.py -- known-answer tests of the area estimate
# ==============================================================================
import importlib.util
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "area.py")
CASE = os.path.join(ROOT, "tests", "cases", "area_blocks.spice")

specification = importlib.util.spec_from_file_location("area", SCRIPT)
area = importlib.util.module_from_spec(specification)
specification.loader.exec_module(area)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def close(value, expected, tolerance=1e-6):
    assert abs(value - expected) <= tolerance, f"{value} is not {expected} within {tolerance}"


def write_netlist(body):
    handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    handle.write(".subckt bad a b vss\n" + body + "\n.ends bad\n")
    handle.close()
    return handle.name


def refused(body):
    path = write_netlist(body)
    try:
        area.block_areas(area.read_library([path]), "bad")
    except area.AreaError as error:
        return str(error)
    raise AssertionError(f"accepted {body!r}")


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------
def test_leaf_sums_by_kind():
    sums = area.block_areas(area.read_library([CASE]), "leaf")
    close(sums["mos"], 6.0)
    close(sums["resistor"], 12.0)
    close(sums["capacitor"], 100.0)
    close(sums["outline"], 11.2 * 11.2)


def test_pair_adds_its_children_and_counts_m():
    sums = area.block_areas(area.read_library([CASE]), "pair")
    close(sums["mos"], 2 * 6.0 + 8.0)
    close(sums["resistor"], 24.0)
    close(sums["capacitor"], 200.0)
    close(area.device_sum(sums), 244.0)


def test_factor_and_estimate():
    sums = area.block_areas(area.read_library([CASE]), "leaf")
    factor = area.overhead_factor(11.2 * 11.2 + 90.0, sums)
    close(factor, 5.0)
    close(area.estimated_area(sums, factor), 11.2 * 11.2 + 90.0)


# ------------------------------------------------------------------------------
# Refused lines
# ------------------------------------------------------------------------------
def test_plain_resistor_is_refused():
    assert "R1" in refused("R1 a b 1k")


def test_unknown_cell_is_refused():
    assert "nosuchcell" in refused("X1 a b nosuchcell w=1u l=1u")


def test_missing_length_is_refused():
    assert "no l" in refused("X1 a b vss vss sg13_lv_nmos w=1u")


def test_expression_is_refused():
    assert "expression" in refused("X1 a b vss rppd w=1u l={2*lr}")


def test_wrong_terminal_count_is_refused():
    assert "terminals" in refused("X1 a b vss cap_cmim w=1u l=1u")


def test_garbled_value_is_refused():
    assert "value" in refused("X1 a b vss vss sg13_lv_nmos w=1x l=1u")


def test_directive_inside_a_subcircuit_is_refused():
    assert ".param" in refused(".param lr=1u")


def test_device_outside_a_subcircuit_is_refused():
    handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    handle.write("X1 a b vss vss sg13_lv_nmos w=1u l=1u\n")
    handle.close()
    try:
        area.read_library([handle.name])
    except area.AreaError:
        return
    raise AssertionError("accepted a device outside a subcircuit")


# ------------------------------------------------------------------------------
# Project cells
# ------------------------------------------------------------------------------
def test_every_cell_line_parses_and_the_table_is_printed():
    result = subprocess.run([sys.executable, SCRIPT, "--cells", os.path.join(ROOT, "cells"),
                             "--core-area", "9000"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines() if line.strip()}
    for block in ("core", "ota", "startup", "total"):
        assert block in rows, result.stdout
    close(float(rows["core"][5]), 9000.0, 0.05)


def test_missing_layout_fails_plainly():
    missing = os.path.join(tempfile.mkdtemp(), "core.gds")
    result = subprocess.run([sys.executable, SCRIPT, "--cells", os.path.join(ROOT, "cells"),
                             "--core-gds", missing], capture_output=True, text=True)
    assert result.returncode != 0
    assert "Block" not in result.stdout
    assert result.stderr.strip()


def test_node_after_the_parameters_is_refused():
    assert "follows" in refused("X1 a b cap_cmim w=1u l=1u extra")
