# ==============================================================================
# test_layout_rules.py  own LU.b and wide-metal spacing measures
# ==============================================================================

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def python_exe():
    path = os.environ.get("PYTHON_EXE", "")
    if not path or not os.access(path, os.X_OK):
        pytest.fail("PYTHON_EXE must name a Python with the klayout module; it is not set or not executable")
    return path


def run(python_exe, *arguments):
    return subprocess.run([python_exe, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, check=False)


def draw(python_exe, tmp_path, case, top="top"):
    gds = tmp_path / f"{case}.gds"
    result = run(python_exe, "--draw", CASES / f"{case}.txt", gds, top)
    assert result.returncode == 0, result.stderr
    return gds


def measure(python_exe, gds, top="top"):
    result = run(python_exe, gds, top)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    assert set(figures) == {"lub_max_um", "wide_spacing_violations"}
    return figures


def assert_fails(result, words):
    assert result.returncode != 0
    assert "error" in result.stderr and words in result.stderr
    assert not FIGURE.search(result.stdout)


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def test_every_case_says_what_it_is():
    cases = sorted(CASES.glob("layout_*.txt"))
    assert cases
    for case in cases:
        assert case.read_text(encoding="utf-8").startswith("# "), case.name


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, distance", [
    ("layout_lub_strip", 25.0),
    ("layout_lub_ignored", 25.0),
    ("layout_lub_diagonal", 50.0),
    ("layout_lub_ring", 28.0),
])
def test_lub_distance(python_exe, tmp_path, case, distance):
    figures = measure(python_exe, draw(python_exe, tmp_path, case))
    assert figures["lub_max_um"] == pytest.approx(distance, abs=0.01)


def test_no_nplus_fails(python_exe, tmp_path):
    gds = draw(python_exe, tmp_path, "layout_no_nplus")
    assert_fails(run(python_exe, gds, "top"), "no N+")


def test_nplus_without_tie_fails(python_exe, tmp_path):
    case = tmp_path / "lone.txt"
    case.write_text("# N+ strip, no tie\n1/0 0 0 10 1\n", encoding="utf-8")
    gds = tmp_path / "lone.gds"
    assert run(python_exe, "--draw", case, gds, "top").returncode == 0
    assert_fails(run(python_exe, gds, "top"), "no contacted substrate tie")


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, count", [
    ("layout_m2_wide_first", 1),
    ("layout_m2_narrow_first", 1),
    ("layout_wide_clean", 0),
    ("layout_wide_mixed", 4),
])
def test_wide_spacing(python_exe, tmp_path, case, count):
    figures = measure(python_exe, draw(python_exe, tmp_path, case))
    assert figures["wide_spacing_violations"] == count


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(python_exe, tmp_path):
    assert_fails(run(python_exe, tmp_path / "absent.gds", "top"), "no such file")


def test_unreadable_file_fails(python_exe, tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_text("not a layout\n", encoding="utf-8")
    assert_fails(run(python_exe, gds, "top"), "not a readable layout")


def test_truncated_file_fails(python_exe, tmp_path):
    whole = draw(python_exe, tmp_path, "layout_lub_strip")
    cut = tmp_path / "cut.gds"
    data = whole.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    assert_fails(run(python_exe, cut, "top"), "not a readable layout")


def test_missing_top_cell_fails(python_exe, tmp_path):
    gds = draw(python_exe, tmp_path, "layout_lub_strip")
    assert_fails(run(python_exe, gds, "flebit_array"), "no cell flebit_array")


def test_bad_case_line_fails(python_exe, tmp_path):
    case = tmp_path / "short.txt"
    case.write_text("# three coordinates\n1/0 0 0 10\n", encoding="utf-8")
    assert_fails(run(python_exe, "--draw", case, tmp_path / "short.gds", "top"), "expected LAYER/DATATYPE")


# ------------------------------------------------------------------------------
# Netlist match
# ------------------------------------------------------------------------------

def test_netlist_of_the_cell_passes(python_exe, tmp_path):
    gds = draw(python_exe, tmp_path, "layout_lub_strip")
    netlist = tmp_path / "top.spice"
    netlist.write_text("* top\n.subckt top VDD VSS\n.ends top\n", encoding="utf-8")
    result = run(python_exe, "--netlist", netlist, gds, "top")
    assert result.returncode == 0, result.stderr


def test_netlist_of_another_cell_fails(python_exe, tmp_path):
    gds = draw(python_exe, tmp_path, "layout_lub_strip")
    netlist = tmp_path / "other.spice"
    netlist.write_text("* other\n.subckt other VDD VSS\n.ends other\n", encoding="utf-8")
    assert_fails(run(python_exe, "--netlist", netlist, gds, "top"), "no subcircuit top")


# ------------------------------------------------------------------------------
# Bitline landing
# ------------------------------------------------------------------------------
# Labels as the array and the column row carry them: BL<c> and BLB<c> on the
# array, BL and BLB in every column of the row, all on Metal3 text.

PITCH = 3.28
BL_X = 0.45
COLUMNS = 16


def bitline_x(column, side, mirrored):
    offset = BL_X if side == "BL" else PITCH - BL_X
    if mirrored and column % 2:
        return (column + 1) * PITCH - offset
    return column * PITCH + offset


def label_case(python_exe, tmp_path, name, numbered, mirrored, missing=None):
    lines = [f"# {name}: bitline labels of {COLUMNS} columns"]
    for column in range(COLUMNS):
        for side in ("BL", "BLB"):
            label = f"{side}{column}" if numbered else side
            if f"{side}{column}" != missing:
                lines.append(f"30/25 {bitline_x(column, side, mirrored):.3f} 0.10 {label}")
    case = tmp_path / f"{name}.txt"
    case.write_text("\n".join(lines) + "\n", encoding="utf-8")
    gds = tmp_path / f"{name}.gds"
    result = run(python_exe, "--draw", case, gds, name)
    assert result.returncode == 0, result.stderr
    return gds


def landing(python_exe, tmp_path, row, array):
    strip = draw(python_exe, tmp_path, "layout_lub_strip")
    return run(python_exe, "--tiled", row, "--array", array, strip, "top")


def misses(result):
    assert result.returncode == 0, result.stderr
    found = [line for line in result.stdout.splitlines() if line.startswith("bitline_misses = ")]
    assert len(found) == 1
    return int(found[0].split(" = ")[1])


def test_mirrored_row_lands_on_every_column(python_exe, tmp_path):
    array = label_case(python_exe, tmp_path, "array", True, True)
    row = label_case(python_exe, tmp_path, "row", False, True)
    assert misses(landing(python_exe, tmp_path, row, array)) == 0


def test_stepped_row_misses_every_odd_column(python_exe, tmp_path):
    array = label_case(python_exe, tmp_path, "array", True, True)
    row = label_case(python_exe, tmp_path, "row", False, False)
    result = landing(python_exe, tmp_path, row, array)
    assert misses(result) == COLUMNS // 2
    assert "column 1 of row misses" in result.stderr and "column 0 of row" not in result.stderr


def test_missing_row_file_fails(python_exe, tmp_path):
    array = label_case(python_exe, tmp_path, "array", True, True)
    assert_fails(landing(python_exe, tmp_path, tmp_path / "absent.gds", array), "no such file")


def test_missing_array_label_fails(python_exe, tmp_path):
    array = label_case(python_exe, tmp_path, "array", True, True, missing="BLB5")
    row = label_case(python_exe, tmp_path, "row", False, True)
    assert_fails(landing(python_exe, tmp_path, row, array), "no label BLB5")


def test_row_without_labels_fails(python_exe, tmp_path):
    array = label_case(python_exe, tmp_path, "array", True, True)
    case = tmp_path / "bare.txt"
    case.write_text("# bare row: metal only\n30/0 0 0 52.48 0.2\n", encoding="utf-8")
    row = tmp_path / "bare.gds"
    assert run(python_exe, "--draw", case, row, "bare").returncode == 0
    assert_fails(landing(python_exe, tmp_path, row, array), "0 BL labels")


def test_tiled_needs_array(python_exe, tmp_path):
    strip = draw(python_exe, tmp_path, "layout_lub_strip")
    result = run(python_exe, "--tiled", strip, strip, "top")
    assert result.returncode != 0 and "go together" in result.stderr
