# ==============================================================================
# test_cpu.py  CPU table of a sign-off output folder
# ==============================================================================

import os

import pytest

from flebit import cpu


def make_run(folder, relative, seconds, command="cd . && tool"):
    """A tool run as signoff leaves it: NAME.log.cmd, then NAME.log written seconds after its birth."""
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    log.with_name(log.name + ".cmd").write_text(command + "\n")
    log.write_text("done\n")
    born = cpu.birth_times([log])[str(log)]
    os.utime(log, (born + seconds, born + seconds))


def by_key(found):
    return {(run.part, run.bench, run.point): run.seconds for run in found}


@pytest.fixture
def folder(tmp_path):
    make_run(tmp_path, "spec/pattern/tt/run.log", 100)
    make_run(tmp_path, "spec/sense/fs_sample_1/run.log", 30)
    make_run(tmp_path, "spec/sense/fs_sample_1/post.log", 2)
    make_run(tmp_path, "spec/model/fs/command.log", 400)
    make_run(tmp_path, "faults/sense_narrow_input/run.log", 45,
             "cd /var/tmp/x/flebit && /opt/signoff/bin/signoff run signoff/flebit.toml --only =spec")
    make_run(tmp_path, "faults/sense_narrow_input/run/spec/sense/fs_sample_1/run.log", 40)
    make_run(tmp_path, "lvs/flebit_array.log", 5)
    return tmp_path


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_each_run_has_its_seconds_and_place(folder):
    found = by_key(cpu.runs(folder))
    assert found[("rows", "pattern", "tt")] == pytest.approx(100, abs=0.01)
    assert found[("rows", "model", "fs")] == pytest.approx(400, abs=0.01)
    assert found[("fault sense_narrow_input", "sense", "fs_sample_1")] == pytest.approx(40, abs=0.01)
    assert found[("rows", "lvs", "")] == pytest.approx(5, abs=0.01)
    assert len(cpu.runs(folder)) == 5


def test_a_faults_own_signoff_run_is_not_counted_again(folder):
    faults = [run for run in cpu.runs(folder) if run.part.startswith("fault")]
    assert [(run.bench, run.point) for run in faults] == [("sense", "fs_sample_1")]


def test_sums_by_bench_and_part(folder):
    lines = cpu.table(cpu.runs(folder))
    # the deck and its post script make one run of their point
    assert any(line.split() == ["rows", "sense", "1", "32.0"] for line in lines)
    assert any(line.split() == ["rows", "4", "537.0"] for line in lines)
    assert any(line.split() == ["fault", "sense_narrow_input", "1", "40.0"] for line in lines)
    assert lines[-1].split() == ["total", "5", "577.0"]


@pytest.mark.parametrize("first, second", [(("alpha", 300), ("beta", 20)), (("alpha", 20), ("beta", 300))])
def test_largest_bench_comes_first_whatever_the_order(tmp_path, first, second):
    for bench, seconds in (first, second):
        make_run(tmp_path, f"spec/{bench}/tt/run.log", seconds)
    lines = cpu.table(cpu.runs(tmp_path))
    summary = lines[lines.index("") + 2]
    largest = max((first, second), key=lambda pair: pair[1])
    assert summary.split()[1] == largest[0]


# ------------------------------------------------------------------------------
# Missing or garbled folders
# ------------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError, match="no such"):
        cpu.runs(tmp_path / "absent")


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu.CpuError, match="no tool run"):
        cpu.runs(tmp_path)


def test_command_without_its_log_fails(folder):
    (folder / "spec/pattern/tt/run.log").unlink()
    with pytest.raises(cpu.CpuError, match="missing"):
        cpu.runs(folder)


def test_bench_run_outside_a_point_folder_fails(tmp_path):
    make_run(tmp_path, "spec/pattern/run.log", 10)
    with pytest.raises(cpu.CpuError, match="spec/BENCH/POINT"):
        cpu.runs(tmp_path)


def test_log_older_than_its_birth_fails(tmp_path):
    make_run(tmp_path, "spec/pattern/tt/run.log", -100)
    with pytest.raises(cpu.CpuError, match="before it was made"):
        cpu.runs(tmp_path)


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert cpu.main([str(tmp_path / "absent")]) == 1
    assert "no such" in capsys.readouterr().err
    assert cpu.main([]) == 2
