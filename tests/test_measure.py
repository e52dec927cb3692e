import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import burst, ramp, sleep
from measure import waveform as wf
from measure.raw import RawError, read
from measure.report import run

CASES = Path(__file__).parent / "cases"  # hand-written files in ngspice's ASCII raw format


# RAW FILES

def test_ascii_ramp_reads_and_measures():
    data = read(CASES / "ramp_ascii.txt")
    assert list(data) == ["time", "v(out)"]
    assert wf.crossing(data["time"], data["v(out)"], 1.0, True) == pytest.approx(2e-9, rel=1e-9)
    assert wf.slew(data["time"], data["v(out)"], 0.0, 2.0, True, 0, 5e-9) == pytest.approx(1.0, rel=1e-9)


def test_ngspice_binary_ramp(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to write a binary raw file"
    deck = tmp_path / "ramp.sp"
    deck.write_text(
        "known ramps\n"
        "v1 out 0 pwl(0 0 1n 0 5n 2 10n 2 11n 0)\n"
        "r1 out 0 1k\n"
        ".control\n"
        "tran 10p 15n\n"
        "write ramp.raw v(out)\n"
        ".endc\n"
        ".end\n")
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    data = read(tmp_path / "ramp.raw")
    time, out = data["time"], data["v(out)"]
    assert wf.slew(time, out, 0.0, 2.0, True, 0, 8e-9) == pytest.approx(0.5, rel=0.01)
    assert wf.slew(time, out, 0.0, 2.0, False, 8e-9, 15e-9) == pytest.approx(2.0, rel=0.01)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "nothing.raw")


def test_empty_raw_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read(tmp_path / "empty.raw")


def test_garbled_ascii_fails():
    with pytest.raises(RawError):
        read(CASES / "ramp_garbled.txt")


def test_truncated_binary_fails(tmp_path):
    header = ("Title: cut\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    body = np.arange(8, dtype="<f8").tobytes()
    (tmp_path / "cut.raw").write_bytes(header.encode() + body[:-8])
    with pytest.raises(RawError):
        read(tmp_path / "cut.raw")
    (tmp_path / "whole.raw").write_bytes(header.encode() + body)
    assert read(tmp_path / "whole.raw")["v(out)"].tolist() == [1.0, 3.0, 5.0, 7.0]


def test_header_without_counts_fails(tmp_path):
    (tmp_path / "bad.raw").write_text("Title: no counts\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0\n")
    with pytest.raises(RawError):
        read(tmp_path / "bad.raw")


def test_post_script_fails_on_missing_raw(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["burst"])
    assert run("burst.raw", burst.figures) == 1
    assert " = " not in capsys.readouterr().out


# EDGES AND POLARITY

def test_swapped_polarity_is_not_measured():
    time = np.linspace(0, 10e-9, 1001)
    falling = np.interp(time, [0, 2e-9, 4e-9, 10e-9], [2, 2, 0, 0])
    with pytest.raises(wf.MeasureError):
        wf.slew(time, falling, 0.0, 2.0, True, 0, 10e-9)
    assert wf.slew(time, falling, 0.0, 2.0, False, 0, 10e-9) == pytest.approx(1.0, rel=1e-6)


def test_crossing_direction_picks_its_own_edge():
    time = np.linspace(0, 10e-9, 1001)
    pulse = np.interp(time, [0, 1e-9, 2e-9, 6e-9, 7e-9], [0, 0, 1, 1, 0])
    assert wf.crossing(time, pulse, 0.5, True) == pytest.approx(1.5e-9, rel=1e-6)
    assert wf.crossing(time, pulse, 0.5, False) == pytest.approx(6.5e-9, rel=1e-6)


def test_factor_of_two_in_slew_is_seen():
    time = np.linspace(0, 20e-9, 2001)
    slow = np.interp(time, [0, 2e-9, 6e-9, 20e-9], [0, 0, 2, 2])
    assert wf.slew(time, slow, 0.0, 2.0, True, 0, 20e-9) == pytest.approx(0.5, rel=0.005)


# WORST OF PAIRS

@pytest.mark.parametrize("pair", [(48.0, 53.5), (53.5, 48.0)])
def test_worst_duty_in_both_orders(pair):
    assert wf.worst(pair, key=lambda value: abs(value - 50.0)) == 53.5


@pytest.mark.parametrize("pair", [(1.2, 0.7), (0.7, 1.2)])
def test_lowest_slew_in_both_orders(pair):
    assert min(pair) == 0.7
    assert wf.worst(pair, key=lambda value: -value) == 0.7


# SHOOT-THROUGH

def test_negative_blip_does_not_hide_overlap():
    time = np.linspace(0, 20e-9, 20001)
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    blip = (time > 1e-9) & (time < 3e-9)
    high[blip] = -1e-3                   # gate charge of the breaking switch, 2 pC backwards
    low[blip] = 5e-3
    overlap = (time > 5e-9) & (time < 11e-9)
    high[overlap] = 1e-3                 # 6 pC through both switches
    low[overlap] = 2e-3
    charge = wf.overlap_charge(time, high, low, 0, 20e-9)
    assert charge == pytest.approx(6e-12, rel=0.01)


def test_overlap_peak_sees_either_direction():
    assert wf.overlap_peak(np.array([0, -20e-6, 3e-6]), np.array([0, 15e-6, 30e-6])) == pytest.approx(15e-6)


# WHOLE BURST ON A KNOWN WAVEFORM

def synthetic_burst(fall_shift=(0.0, 0.0), overlap_window=1):
    step = 10e-12
    start, half = 500e-9, 100e-9
    time = np.arange(0, start + 5 * half + 800e-9, step)
    constant = np.ones_like(time)

    def trapezoid(begin_level, events):
        points_t, points_v = [0.0], [begin_level]
        level = begin_level
        for at, target in events:
            points_t += [at, at + 2e-9]
            points_v += [level, target]
            level = target
        points_t.append(time[-1])
        points_v.append(level)
        return np.interp(time, points_t, points_v)

    outa = trapezoid(7.0, [(start + 10e-9, 9.0), (start + half + 10e-9 + fall_shift[0], 7.0),
                           (start + 2 * half + 10e-9, 9.0), (start + 3 * half + 10e-9 + fall_shift[1], 7.0)])
    outb = trapezoid(0.0, [(start + half + 20e-9, 2.0), (start + 2 * half + 20e-9, 0.0),
                           (start + 3 * half + 20e-9, 2.0), (start + 4 * half + 20e-9, 0.0)])
    command = np.zeros_like(time)
    for at in (start, start + 2 * half):
        command[(time >= at) & (time < at + 10e-9)] = 1.8
    en = np.where(time > 100e-9, 1.8, 0.0)

    current_hi = np.zeros_like(time)
    current_lo = np.zeros_like(time)
    begin = start + overlap_window * half + 10e-9
    both = (time >= begin) & (time < begin + 2e-9)
    current_hi[both] = 1e-3
    current_lo[both] = 1e-3

    supply = {name: np.zeros_like(time) for name in burst.RAILS}
    supply["vdd"] = -1e-6 * constant
    supply["v9"] = np.where((time >= start) & (time < start + 10e-9), -10e-3, 0.0)
    volts = {"vdd": 1.8, "v9": 9.0, "v7": 7.0, "v4": 4.0, "v5": 5.0, "v2": 2.0}

    data = {"time": time, "v(outa)": outa, "v(outb)": outb, "v(v9)": 9 * constant, "v(v7)": 7 * constant,
            "v(v2)": 2 * constant, "v(en)": en, "v(seq_a_lo_clr)": command,
            "i(i_a_hi)": current_hi, "i(i_a_lo)": current_lo, "i(i_b_hi)": 0 * constant, "i(i_b_lo)": 0 * constant,
            "v(xana.gate_a_hi)": 9 * constant, "v(xana.gate_a_lo)": 4 * constant,
            "v(xana.gate_b_hi)": 0 * constant, "v(xana.gate_b_lo)": 5 * constant}
    for name in burst.RAILS:
        data[f"v(src_{name})"] = volts[name] * constant
        data[f"i(v{name})"] = supply[name]
    return data


def test_burst_figures_on_known_waveform():
    figures = burst.figures(synthetic_burst())
    assert figures["level_error_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["slew_min_vns"] == pytest.approx(1.0, rel=1e-3)
    assert figures["duty_a_pct"] == pytest.approx(50.0, abs=1e-6)
    assert figures["duty_b_pct"] == pytest.approx(50.0, abs=1e-6)
    assert figures["shoot_max_pc"] == pytest.approx(2.0, rel=0.01)
    assert figures["avg_power_uw"] == pytest.approx(1.8 + 0.9e-9 / 106.4e-6 * 1e6, rel=1e-3)
    assert figures["outb_below_ground_v"] == 0.0
    assert figures["stress_v"] == pytest.approx(5.0)


@pytest.mark.parametrize("shift", [(3e-9, 0.0), (0.0, 3e-9)])
def test_burst_duty_takes_the_worst_half(shift):
    assert burst.figures(synthetic_burst(fall_shift=shift))["duty_a_pct"] == pytest.approx(51.5, abs=1e-3)


def test_burst_level_error_sees_a_wrong_plateau():
    data = synthetic_burst()
    time = data["time"]
    lifted = (time > 640e-9) & (time < 700e-9)  # outb on its 2 V plateau before the low sample
    data["v(outb)"] = np.where(lifted, data["v(outb)"] + 0.25, data["v(outb)"])
    assert burst.figures(data)["level_error_v"] == pytest.approx(0.25, rel=1e-6)


def test_burst_without_its_second_pulse_fails():
    data = synthetic_burst()
    data["v(seq_a_lo_clr)"] = np.where(data["time"] < 550e-9, data["v(seq_a_lo_clr)"], 0.0)
    with pytest.raises(wf.MeasureError):
        burst.figures(data)


# RAMP AND SLEEP

def test_ramp_figures_on_known_waveform():
    time = np.linspace(0, 12e-6, 120001)
    rails = np.clip(time / 10e-6, 0, 1)
    v9, v7, v4 = 9 * rails, 7 * rails, 4 * rails
    en = np.where(time > 10.5e-6, 1.8, 0.0)
    edge = 11.2e-6
    outa = np.where(time < edge, v7 + 0.05, np.interp(time, [edge, edge + 2e-9], [7, 9]))
    outa[time < edge] = v7[time < edge] + 0.05
    current_hi = np.where((time > 2e-6) & (time < 3e-6), 4e-6, 0.0)
    current_lo = np.where((time > 2.5e-6) & (time < 4e-6), -7e-6, 0.0)
    data = {"time": time, "v(outa)": outa, "v(outb)": 0 * time, "v(v9)": v9, "v(v7)": v7, "v(v4)": v4,
            "v(en)": en, "v(xana.gate_a_hi)": v9, "v(xana.gate_a_lo)": v4,
            "i(i_a_hi)": current_hi, "i(i_a_lo)": current_lo, "i(i_b_hi)": 0 * time, "i(i_b_lo)": 0 * time}
    figures = ramp.figures(data)
    assert figures["overlap_a_ua"] == pytest.approx(4.0, rel=1e-6)
    assert figures["overlap_b_ua"] == 0.0
    assert figures["track_a_v"] == pytest.approx(0.05, rel=1e-6)
    assert figures["wake_ns"] == pytest.approx(701.0, abs=1.0)


def test_ramp_wake_with_a_wrong_plateau_fails():
    time = np.linspace(0, 12e-6, 120001)
    rails = np.clip(time / 10e-6, 0, 1)
    v9, v7, v4 = 9 * rails, 7 * rails, 4 * rails
    edge = 11.2e-6
    outa = np.where(time < edge, v7, np.interp(time, [edge, edge + 2e-9], [7, 8.5]))
    data = {"time": time, "v(outa)": outa, "v(outb)": 0 * time, "v(v9)": v9, "v(v7)": v7, "v(v4)": v4,
            "v(en)": np.where(time > 10.5e-6, 1.8, 0.0), "v(xana.gate_a_hi)": v9, "v(xana.gate_a_lo)": v4,
            "i(i_a_hi)": 0 * time, "i(i_a_lo)": 0 * time, "i(i_b_hi)": 0 * time, "i(i_b_lo)": 0 * time}
    with pytest.raises(wf.MeasureError):
        ramp.figures(data)


def test_sleep_sums_rail_magnitudes():
    time = np.linspace(0, 3e-6, 3001)
    data = {"time": time}
    for name, current in zip(sleep.RAILS, (-1e-6, 2e-6, -0.5e-6, 0.0, 0.0, 0.25e-6)):
        data[f"i(v{name})"] = current * np.ones_like(time)
    assert sleep.figures(data)["i_total_ua"] == pytest.approx(3.75, rel=1e-9)
