import os

import pytest

from measure import cpu_time


def run_folder(path, seconds, command="run.log.cmd", last="post.log"):
    """A run folder whose first file is written at 1000 s and its last seconds later."""
    path.mkdir(parents=True)
    for name, at in ((command, 1000.0), ("run.sp", 1000.0), (last, 1000.0 + seconds)):
        (path / name).write_text("x")
        os.utime(path / name, (at, at))


def test_table_takes_corners_and_adds_samples(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec / "burst" / "tt", 120)
    run_folder(spec / "burst" / "ff_cold", 90)
    run_folder(spec / "burst" / "tt_sample_1", 60)
    run_folder(spec / "burst" / "tt_sample_2", 30)
    run_folder(spec / "flow" / "tt", 6, command="command.log.cmd", last="command.log")
    result = cpu_time.table(spec)
    assert result == {"burst": {"tt": 120, "ff_cold": 90, "tt samples": 90}, "flow": {"tt": 6}}
    text = cpu_time.markdown(result)
    assert text.splitlines()[0] == "| Bench | tt | ff_cold | tt samples | Total |"
    assert "| burst | 2.0 | 1.5 | 1.5 | 5.0 |" in text
    assert text.splitlines()[-1].endswith("| 5.1 |")


def test_a_folder_that_is_not_a_run_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec / "burst" / "tt", 120)
    (spec / "burst" / "ss_hot").mkdir()
    (spec / "burst" / "ss_hot" / "run.sp").write_text("x")
    with pytest.raises(cpu_time.RunFolderError):
        cpu_time.table(spec)


def test_a_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec" / "burst" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x")
    with pytest.raises(cpu_time.RunFolderError):
        cpu_time.span_s(folder)


def test_missing_spec_folder_exits_non_zero(tmp_path, capsys):
    assert cpu_time.main([str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
