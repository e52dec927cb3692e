import numpy as np
import pytest

from measure import sequence
from measure import waveform as wf
from measure.raw import RawError, read

HEADER = ("Title: {title}\nPlotname: Transient Analysis\n{flags}No. Variables: 2\n"
          "No. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")


def binary_raw(path, time, value, flags="Flags: real\n", after=b""):
    body = np.column_stack((time, value)).astype("<f8").tobytes()
    path.write_bytes(HEADER.format(title="known record", flags=flags, points=len(time)).encode() + body + after)
    return path


# EDGES, WINDOWS AND VALUES

@pytest.mark.parametrize("rising", [True, False])
def test_sample_on_the_level_is_one_crossing(rising):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 2.0, 2.0]) if rising else np.array([2.0, 1.0, 0.0, 0.0])
    assert wf.edges(time, value, 1.0, rising).tolist() == [1.0]


def test_window_needs_two_samples():
    time = np.arange(10.0)
    assert wf.window(time, 4.0, 5.0) == slice(4, 6)
    with pytest.raises(wf.MeasureError):
        wf.window(time, 4.2, 4.8)
    with pytest.raises(wf.MeasureError):
        wf.window(time, 4.5, 4.5)


def test_value_at_both_ends_of_the_record():
    time = np.array([1.0, 2.0, 3.0])
    value = np.array([5.0, 6.0, 8.0])
    assert wf.value_at(time, value, 1.0) == 5.0
    assert wf.value_at(time, value, 3.0) == 8.0
    with pytest.raises(wf.MeasureError):
        wf.value_at(time, value, 3.5)


def test_crossing_keeps_to_its_window():
    time = np.linspace(0, 10, 101)
    value = np.sin(time)
    assert wf.crossing(time, value, 0.0, False, 0.0, 10.0) == pytest.approx(np.pi, abs=1e-3)
    assert wf.crossing(time, value, 0.0, True, 1.0, 10.0) == pytest.approx(2 * np.pi, abs=1e-3)
    assert wf.crossing(time, value, 0.0, True) == pytest.approx(2 * np.pi, abs=1e-3)
    with pytest.raises(wf.MeasureError):
        wf.crossing(time, value, 0.0, True, 1.0, 6.0)


def test_slew_of_a_flat_swing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(wf.MeasureError):
        wf.slew(time, time, 1.0, 1.0, True, 0, 1)


def test_duty_with_crossings_out_of_order_fails():
    assert wf.duty(0.0, 40.0, 100.0) == pytest.approx(40.0)
    with pytest.raises(wf.MeasureError):
        wf.duty(0.0, 120.0, 100.0)
    with pytest.raises(wf.MeasureError):
        wf.duty(100.0, 50.0, 200.0)


# OVERLAP EPISODES ON A COARSE GRID

def test_overlap_episodes_at_both_ends_are_exact():
    time = np.arange(8.0)
    high = np.array([2.0, 2.0, 0.0, 1.0, 1.0, 1.0, 0.0, 2.0])
    low = np.full(8, 4.0)
    assert wf.overlap_episodes(time, high, low) == [(3.0, 0.0, 2.0), (3.0, 2.0, 6.0), (1.0, 6.0, 7.0)]


def test_overlap_episodes_of_one_sample_at_both_ends():
    time = np.arange(6.0)
    high = np.array([2.0, 0.0, 2.0, 0.0, 0.0, 2.0])
    assert wf.overlap_episodes(time, high, high) == [(1.0, 0.0, 1.0), (2.0, 1.0, 3.0), (1.0, 4.0, 5.0)]


def test_overlap_episode_of_one_sample():
    time = np.arange(5.0)
    high = np.array([0.0, 0.0, 2.0, 0.0, 0.0])
    assert wf.overlap_episodes(time, high, high) == [(2.0, 1.0, 3.0)]
    assert wf.largest_overlap(time, high, -high) == 0.0


# BENCH CLOCK

def clock_record(edges, low=0.0, high=1.8):
    time = np.linspace(0, 100e-9, 10001)
    value = np.full_like(time, low)
    for at in edges:
        value[(time >= at) & (time < at + 2e-9)] = high
    return time, value


def test_clock_threshold_sits_between_its_levels():
    time, value = clock_record(np.arange(10e-9, 90e-9, 5e-9), low=1.0, high=1.8)
    clock = sequence.Clock(time, value)
    assert clock.period == pytest.approx(5e-9, rel=1e-3)
    assert clock.at(0) == pytest.approx(10e-9, abs=1e-11)


def test_clock_with_three_edges_is_enough():
    time, value = clock_record([10e-9, 15e-9, 20e-9])
    assert sequence.Clock(time, value).edges.size == 3
    time, value = clock_record([10e-9, 15e-9])
    with pytest.raises(wf.MeasureError):
        sequence.Clock(time, value)


def test_irregular_clock_fails():
    edges = list(np.arange(10e-9, 60e-9, 5e-9)) + [60.5e-9, 65.5e-9]
    time, value = clock_record(edges)
    with pytest.raises(wf.MeasureError):
        sequence.Clock(time, value)


def test_clock_edges_outside_the_record_fail():
    time, value = clock_record(np.arange(10e-9, 50e-9, 5e-9))
    clock = sequence.Clock(time, value)
    assert clock.first_after(44e-9) == clock.edges.size - 1
    with pytest.raises(wf.MeasureError):
        clock.first_after(46e-9)
    with pytest.raises(wf.MeasureError):
        clock.at(clock.edges.size)
    with pytest.raises(wf.MeasureError):
        clock.at(-1)


# RAW FILE HEADER AND DATA

def test_complex_data_fails(tmp_path):
    with pytest.raises(RawError):
        read(binary_raw(tmp_path / "complex.raw", [0.0, 1.0], [0.0, 1.0], flags="Flags: complex\n"))


def test_raw_without_flags_reads(tmp_path):
    data = read(binary_raw(tmp_path / "plain.raw", [0.0, 1.0], [3.0, 4.0], flags=""))
    assert data["v(out)"].tolist() == [3.0, 4.0]


def test_two_points_read_and_one_fails(tmp_path):
    assert read(binary_raw(tmp_path / "two.raw", [0.0, 1.0], [3.0, 4.0]))["time"].size == 2
    with pytest.raises(RawError):
        read(binary_raw(tmp_path / "one.raw", [0.0], [3.0]))


def test_time_that_runs_backwards_fails_and_a_repeated_time_reads(tmp_path):
    with pytest.raises(RawError):
        read(binary_raw(tmp_path / "back.raw", [0.0, 2.0, 1.0], [0.0, 1.0, 2.0]))
    assert read(binary_raw(tmp_path / "repeat.raw", [0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 1.0, 2.0]))["time"].size == 4


def test_second_plot_after_a_blank_line_reads_the_first(tmp_path):
    second = b"\n" + HEADER.format(title="second", flags="Flags: real\n", points=1).encode()
    data = read(binary_raw(tmp_path / "two.raw", [0.0, 1.0], [3.0, 4.0], after=second))
    assert data["v(out)"].tolist() == [3.0, 4.0]


def test_raw_with_crlf_lines_reads(tmp_path):
    text = (tmp_path / "unused").parent / "crlf.raw"
    header = HEADER.format(title="crlf", flags="Flags: real\n", points=2).replace("\n", "\r\n")
    text.write_bytes(header.encode() + np.array([0.0, 3.0, 1.0, 4.0], dtype="<f8").tobytes())
    assert read(text)["v(out)"].tolist() == [3.0, 4.0]
