# ==============================================================================
# test_datasheet_plots.py  datasheet plot inputs
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from flebit import DataError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

DECK = """* title
V1 a 0 1
.tran 0.1n 10n
.control
run
print v(a)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Waveform deck
# ------------------------------------------------------------------------------

def test_wave_deck_saves_and_writes_the_vectors():
    lines = plots.wave_deck(DECK, "waves.txt").split("\n")
    tran = lines.index(".tran 0.1n 10n")
    assert lines[tran - 1] == ".save " + " ".join(plots.WAVE_VECTORS)
    run = lines.index("run")
    assert lines[run + 3] == "wrdata waves.txt " + " ".join(plots.WAVE_VECTORS)


@pytest.mark.parametrize("broken", [DECK.replace("run\n", ""), DECK.replace("run\n", "run\nrun\n"),
                                    DECK.replace(".tran 0.1n 10n\n", "")])
def test_wave_deck_refuses_a_deck_without_one_run(broken):
    with pytest.raises(DataError, match="exactly one"):
        plots.wave_deck(broken, "waves.txt")


def test_rerun_needs_a_run_folder(tmp_path):
    with pytest.raises(DataError, match="no run.sp"):
        plots.rerun_with_waves(tmp_path)


def test_rerun_needs_the_start_up_file(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(DataError, match="spiceinit"):
        plots.rerun_with_waves(tmp_path)


# ------------------------------------------------------------------------------
# Shmoo
# ------------------------------------------------------------------------------

def test_shmoo_points_read_each_count():
    points = plots.shmoo_points([CASES / "shmoo"])
    assert points == {("tt", 1.08): 0, ("ss", 0.9): 3, ("ff", 1.32): None}


def test_shmoo_refuses_a_folder_of_another_name():
    with pytest.raises(DataError, match="CORNER_vdd_VOLTS"):
        plots.shmoo_points([CASES / "shmoo_misnamed"])


def test_shmoo_refuses_an_empty_folder(tmp_path):
    with pytest.raises(DataError, match="no pattern run folders"):
        plots.shmoo_points([tmp_path])


def test_shmoo_plot_is_written(tmp_path):
    out = tmp_path / "shmoo.png"
    plots.shmoo(out, [CASES / "shmoo"])
    assert out.stat().st_size > 1000


# ------------------------------------------------------------------------------
# Butterfly
# ------------------------------------------------------------------------------

def test_worst_sample_needs_samples(tmp_path):
    with pytest.raises(DataError, match="no sample folder"):
        plots.worst_sample(tmp_path)


def test_command_line_refuses_unknown_verbs(capsys):
    assert plots.main(["draw", "x"]) == 2
    assert plots.main(["shmoo", "out.png", str(CASES / "shmoo_misnamed")]) == 1
    assert "CORNER_vdd_VOLTS" in capsys.readouterr().err
