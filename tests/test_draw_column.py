# ==============================================================================
# test_draw_column.py  column layout script's output paths
# ==============================================================================

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "draw_column.tcl"
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def draw(column, periphery):
    magic = shutil.which("magic")
    assert magic, "magic is not installed, so the column layout cannot be drawn"
    assert MAGICRC.is_file(), f"no Magic start-up file at {MAGICRC}"
    env = dict(os.environ, COLUMN_GDS=str(column), PERIPHERY_GDS=str(periphery))
    return subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=ROOT, env=env,
                          timeout=300, check=False)


def test_both_views_are_written(tmp_path):
    done = draw(tmp_path / "column.gds", tmp_path / "periphery.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "column.gds").stat().st_size > 0
    assert (tmp_path / "periphery.gds").stat().st_size > 0


@pytest.mark.parametrize("column, periphery, words", [
    ("absent/column.gds", "periphery.gds", "does not exist"),
    ("column.txt", "periphery.gds", "not a .gds file name"),
    ("column.gds", "absent/periphery.gds", "does not exist"),
])
def test_bad_output_paths_stop_the_script(tmp_path, column, periphery, words):
    done = draw(tmp_path / column, tmp_path / periphery)
    assert done.returncode != 0
    assert "draw_column.tcl:" in done.stderr and words in done.stderr
    assert not list(tmp_path.glob("*.gds"))
