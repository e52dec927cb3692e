import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.raw import RawError, read
from measure.report import run, vector

CASES = Path(__file__).parent / "cases"
HEADER = ("Title: {title}\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
          "No. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")


def binary_raw(path, points, written, title="known ramp", after=b""):
    body = np.column_stack((np.arange(written) * 1e-9, np.arange(written) * 0.5)).astype("<f8").tobytes()
    path.write_bytes(HEADER.format(title=title, points=points).encode() + body + after)
    return path


def out_figures(data):
    return {"out_max_v": float(np.max(vector(data, "v(out)")))}


# POINT COUNT

def test_binary_header_that_understates_its_points_fails(tmp_path):
    with pytest.raises(RawError):
        read(binary_raw(tmp_path / "short.raw", 3, 4))
    assert read(binary_raw(tmp_path / "whole.raw", 4, 4))["v(out)"].tolist() == [0.0, 0.5, 1.0, 1.5]


def test_binary_header_that_overstates_its_points_fails(tmp_path):
    with pytest.raises(RawError):
        read(binary_raw(tmp_path / "long.raw", 5, 4))


def test_binary_raw_with_a_second_plot_reads_the_first(tmp_path):
    second = HEADER.format(title="second plot", points=2).encode() + np.zeros(4, dtype="<f8").tobytes()
    data = read(binary_raw(tmp_path / "two.raw", 4, 4, after=second))
    assert data["v(out)"].tolist() == [0.0, 0.5, 1.0, 1.5]


def test_ascii_header_that_understates_its_points_fails():
    with pytest.raises(RawError):
        read(CASES / "ramp_short_count.txt")
    assert read(CASES / "ramp_ascii.txt")["time"].size == 5


# VECTORS THAT A FIGURE READS

def test_post_script_fails_on_an_understated_point_count(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "ramp_short_count.txt", tmp_path / "known.raw")
    monkeypatch.setattr("sys.argv", ["known", str(tmp_path)])
    assert run("known.raw", out_figures) == 1
    assert " = " not in capsys.readouterr().out


def test_post_script_fails_on_a_nan(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "ramp_nan.txt", tmp_path / "known.raw")
    monkeypatch.setattr("sys.argv", ["known", str(tmp_path)])
    assert run("known.raw", out_figures) == 1
    assert " = " not in capsys.readouterr().out


def test_post_script_fails_on_a_missing_vector(tmp_path, monkeypatch, capsys):
    binary_raw(tmp_path / "known.raw", 4, 4)
    monkeypatch.setattr("sys.argv", ["known", str(tmp_path)])
    assert run("known.raw", out_figures) == 0
    assert "out_max_v = 1.5" in capsys.readouterr().out
    assert run("known.raw", lambda data: {"in_max_v": float(np.max(vector(data, "v(in)")))}) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_vector_with_nan_or_infinity_fails(bad):
    data = {"v(out)": np.array([0.0, 1.0, bad, 2.0])}
    with pytest.raises(Exception, match="NaN or infinity"):
        vector(data, "v(out)")
    assert vector({"v(out)": np.array([0.0, 1.0])}, "v(out)").tolist() == [0.0, 1.0]
