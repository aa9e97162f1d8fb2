# ==============================================================================
# test_rules.py -- known-answer tests of the layout rule figures
# ==============================================================================
import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

# ------------------------------------------------------------------------------
# Kit layers (layer, datatype)
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value} is not {expected} within {tolerance}"


def write_gds(shapes):
    """Write boxes {(layer, datatype): [(x1, y1, x2, y2) in um]} to a new GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    path = os.path.join(tempfile.mkdtemp(), "test.gds")
    layout.write(path)
    return path


def run_rules(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, *options, path], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def fails_without_figures(path, *options):
    status, figures, message = run_rules(path, *options)
    assert status != 0, "the script accepted bad input"
    assert figures == {}, f"figures printed on bad input: {figures}"
    assert message.strip(), "no message on stderr"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def tie_layout(gap, tie_right):
    """N+ active 0.5 um wide, its far edge gap + 0.5 um from a substrate tie."""
    nplus = (0.0, 0.0, 0.5, 2.0)
    if tie_right:
        tie = (0.5 + gap, 0.0, 1.5 + gap, 2.0)
    else:
        tie = (-gap - 1.0, 0.0, -gap, 2.0)
    return write_gds({ACTIV: [nplus, tie], PSD: [tie]})


def test_tie_at_19_um_passes_on_both_sides():
    for tie_right in (True, False):
        status, figures, message = run_rules(tie_layout(18.5, tie_right))
        assert status == 0, message
        close(figures["lu_b_worst_um"], 19.0, 0.1)
        assert figures["spacing_violations"] == 0


def test_tie_at_21_um_fails_on_both_sides():
    for tie_right in (True, False):
        status, figures, _ = run_rules(tie_layout(20.5, tie_right))
        assert status != 0
        close(figures["lu_b_worst_um"], 21.0, 0.1)


def test_tie_distance_is_euclidean():
    nplus = (0.0, 0.0, 1.0, 1.0)
    tie = (13.0, 13.0, 14.0, 14.0)
    status, figures, message = run_rules(write_gds({ACTIV: [nplus, tie], PSD: [tie]}))
    assert status == 0, message
    close(figures["lu_b_worst_um"], 18.385, 0.1)


def test_nplus_inside_an_nwell_needs_no_tie():
    status, figures, message = run_rules(write_gds({ACTIV: [(0.0, 0.0, 1.0, 1.0)], NWELL: [(-1.0, -1.0, 2.0, 2.0)]}))
    assert status == 0, message
    assert figures["lu_b_worst_um"] == 0


def test_nplus_without_a_tie_fails():
    fails_without_figures(write_gds({ACTIV: [(0.0, 0.0, 1.0, 1.0)]}))


def test_tie_inside_an_nwell_does_not_count():
    nplus = (0.0, 0.0, 1.0, 1.0)
    tie = (3.0, 0.0, 4.0, 1.0)
    fails_without_figures(write_gds({ACTIV: [nplus, tie], PSD: [tie], NWELL: [(2.0, -1.0, 5.0, 2.0)]}))


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def metal_layout(layer, width, gap, wide_left):
    """A line width wide and 1.1 um long beside a 0.2 um line, gap apart."""
    if wide_left:
        boxes = [(0.0, 0.0, width, 1.1), (width + gap, 0.0, width + gap + 0.2, 1.1)]
    else:
        boxes = [(0.0, 0.0, 0.2, 1.1), (0.2 + gap, 0.0, 0.2 + gap + width, 1.1)]
    return write_gds({layer: boxes})


def check_spacing(layer, figure, width, gap, violations):
    for wide_left in (True, False):
        status, figures, message = run_rules(metal_layout(layer, width, gap, wide_left))
        assert figures[figure] == violations, f"{figure} = {figures[figure]}, wide line left {wide_left}"
        assert figures["spacing_violations"] == violations
        assert (status != 0) == (violations > 0), message


def test_metal1_gap_of_0_21_um_fails():
    check_spacing(METAL1, "spacing_violations_metal1", 0.31, 0.21, 1)


def test_metal1_gap_of_0_22_um_passes():
    check_spacing(METAL1, "spacing_violations_metal1", 0.31, 0.22, 0)


def test_metal1_gap_beside_a_narrow_line_passes():
    check_spacing(METAL1, "spacing_violations_metal1", 0.30, 0.21, 0)


def test_metal2_gap_of_0_23_um_fails():
    check_spacing(METAL2, "spacing_violations_metal2", 0.40, 0.23, 1)


def test_metal2_gap_of_0_24_um_passes():
    check_spacing(METAL2, "spacing_violations_metal2", 0.40, 0.24, 0)


def test_short_run_passes():
    boxes = [(0.0, 0.0, 0.31, 1.0), (0.52, 0.0, 0.72, 1.0)]
    status, figures, message = run_rules(write_gds({METAL1: boxes}))
    assert status == 0, message
    assert figures["spacing_violations_metal1"] == 0


def test_wide_rule_of_10_um():
    boxes = [(0.0, 0.0, 10.5, 11.0), (11.0, 0.0, 11.2, 11.0)]
    status, figures, _ = run_rules(write_gds({METAL2: boxes}))
    assert status != 0
    assert figures["spacing_violations_metal2"] == 1


def test_every_figure_is_printed():
    status, figures, message = run_rules(write_gds({METAL1: [(0.0, 0.0, 1.0, 1.0)]}))
    assert status == 0, message
    names = ["lu_b_worst_um", "spacing_violations"] + \
            [f"spacing_violations_{layer}" for layer in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")]
    assert sorted(figures) == sorted(names), sorted(figures)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_file_fails():
    fails_without_figures(os.path.join(tempfile.mkdtemp(), "missing.gds"))


def test_empty_file_fails():
    path = os.path.join(tempfile.mkdtemp(), "empty.gds")
    open(path, "wb").close()
    fails_without_figures(path)


def test_garbled_files_fail():
    good = write_gds({METAL1: [(0.0, 0.0, 1.0, 1.0)]})
    with open(good, "rb") as handle:
        data = handle.read()
    for content in (b"not a layout\n" * 20, data[: len(data) // 2]):
        path = os.path.join(tempfile.mkdtemp(), "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(content)
        fails_without_figures(path)


def test_two_top_cells_fail():
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    path = os.path.join(tempfile.mkdtemp(), "two.gds")
    layout.write(path)
    fails_without_figures(path)


def test_missing_layer_map_fails():
    path = write_gds({METAL1: [(0.0, 0.0, 1.0, 1.0)]})
    fails_without_figures(path, "--layers", os.path.join(tempfile.mkdtemp(), "missing.lyp"))


def test_layer_map_of_a_wrong_kit_fails():
    path = write_gds({METAL1: [(0.0, 0.0, 1.0, 1.0)]})
    wrong = os.path.join(tempfile.mkdtemp(), "nokit.lyp")
    with open(wrong, "w") as handle:
        handle.write("<layer-properties><properties><name>Poly.drawing</name><source>5/0</source></properties>"
                     "</layer-properties>\n")
    fails_without_figures(path, "--layers", wrong)
