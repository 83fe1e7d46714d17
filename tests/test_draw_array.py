# ==============================================================================
# test_draw_array.py  Magic drawing of the array, its cells and ports
# ==============================================================================

import os
import pathlib
import shutil
import struct
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "draw_array.tcl"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

STRUCTURE_NAME = 0x06
TEXT_STRING    = 0x19


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def magic_command():
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH")
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    if not rcfile.is_file():
        pytest.fail(f"no Magic start-up file of the kit at {rcfile}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]


def draw(magic_command, gds):
    environment = dict(os.environ)
    environment.pop("ARRAY_GDS", None)
    if gds is not None:
        environment["ARRAY_GDS"] = str(gds)
    return subprocess.run(magic_command, capture_output=True, text=True, cwd=ROOT,
                          env=environment, stdin=subprocess.DEVNULL, timeout=120, check=False)


def records(gds):
    """Structure names and text strings of a GDS file, in file order."""
    data = gds.read_bytes()
    names, texts = [], []
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        assert length >= 4, f"broken record at byte {position}"
        body = data[position + 4:position + length]
        if kind == STRUCTURE_NAME:
            names.append(body.rstrip(b"\0").decode("ascii"))
        elif kind == TEXT_STRING:
            texts.append(body.rstrip(b"\0").decode("ascii"))
        position += length
    return names, texts


def assert_refused(result, words, gds=None):
    assert result.returncode != 0
    assert "draw_array.tcl:" in result.stdout + result.stderr
    assert words in result.stdout + result.stderr
    if gds is not None:
        assert not gds.exists()


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def test_cells_and_ports(magic_command, tmp_path):
    gds = tmp_path / "flebit_array.gds"
    result = draw(magic_command, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    names, texts = records(gds)
    assert sorted(names) == ["flebit_array", "flebit_bitcell", "flebit_precharge", "flebit_tap"]
    ports = [f"BL{column}" for column in range(16)] + [f"BLB{column}" for column in range(16)]
    ports += [f"WL{row}" for row in range(16)] + ["PRE_B", "VDD", "VSS"]
    assert sorted(texts) == sorted(ports)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_output_fails(magic_command):
    assert_refused(draw(magic_command, None), "set ARRAY_GDS")


def test_wrong_extension_fails(magic_command, tmp_path):
    gds = tmp_path / "flebit_array.oas"
    assert_refused(draw(magic_command, gds), "is not a .gds file name", gds)


def test_missing_folder_fails(magic_command, tmp_path):
    gds = tmp_path / "absent" / "flebit_array.gds"
    assert_refused(draw(magic_command, gds), "cannot write into", gds)
