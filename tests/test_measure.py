import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import burst, ramp, reset, sequence, sleep, stress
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


def test_post_script_fails_without_its_stress_record(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "ramp_ascii.txt", tmp_path / "known.raw")
    monkeypatch.setattr("sys.argv", ["known", str(tmp_path)])
    assert run("known.raw", lambda data: {"points": len(data["time"])}) == 0
    assert "points = 5" in capsys.readouterr().out
    assert run("known.raw", lambda data: {"points": len(data["time"])}, with_stress=True) == 1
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
    assert wf.largest_overlap(time, high, low) == pytest.approx(6e-12, rel=0.01)


def test_overlap_peak_sees_either_direction():
    assert wf.overlap_peak(np.array([0, -20e-6, 3e-6]), np.array([0, 15e-6, 30e-6])) == pytest.approx(15e-6)


def test_overlap_episode_is_integrated_whole():
    # 5 pC spread evenly over 50 ns, which tiles of 50 ns split at worst into 3.75 pC.
    time = np.linspace(0, 1e-6, 100001)
    high = np.where((time > 112.5e-9) & (time < 162.5e-9), 0.2e-3, 0.0)
    low = np.where((time > 112.5e-9) & (time < 162.5e-9), 0.1e-3, 0.0)
    assert wf.largest_overlap(time, high, low) == pytest.approx(5e-12, rel=1e-3)
    assert wf.largest_overlap(time, low, high) == pytest.approx(5e-12, rel=1e-3)


def test_overlap_takes_the_largest_episode_in_both_orders():
    time = np.linspace(0, 1e-6, 100001)
    first = (time > 100e-9) & (time < 104e-9)    # 4 ns at 1 mA
    second = (time > 600e-9) & (time < 603e-9)   # 3 ns at 2 mA
    for small, large in ((first, second), (second, first)):
        high = np.where(small, 1e-3, 0.0) + np.where(large, 2e-3, 0.0)
        low = np.where(small | large, 5e-3, 0.0)
        expected = 6e-12 if large is second else 8e-12
        assert wf.largest_overlap(time, high, low) == pytest.approx(expected, rel=1e-3)
    episodes = wf.overlap_episodes(time, np.where(first | second, 1e-3, 0.0), np.where(first | second, 1e-3, 0.0))
    assert [charge for charge, _, _ in episodes] == pytest.approx([4e-12, 3e-12], rel=1e-2)


def test_overlap_episode_ends_where_either_current_stops():
    # A gate-charge current backwards splits two overlaps, and neither counts it.
    time = np.linspace(0, 100e-9, 10001)
    high = np.where((time > 10e-9) & (time < 20e-9), 1e-3, 0.0) - np.where((time > 20e-9) & (time < 22e-9), 3e-3, 0.0)
    high = high + np.where((time > 22e-9) & (time < 30e-9), 1e-3, 0.0)
    low = np.where((time > 5e-9) & (time < 40e-9), 2e-3, 0.0)
    assert wf.largest_overlap(time, high, low) == pytest.approx(10e-12, rel=1e-2)
    assert len(wf.overlap_episodes(time, high, low)) == 2


def test_overlap_reaches_both_ends_of_the_record():
    time = np.linspace(0, 100e-9, 10001)
    high = np.where((time < 3e-9) | (time > 96e-9), 1e-3, 0.0)
    low = np.full_like(time, 1e-3)
    episodes = wf.overlap_episodes(time, high, low)
    assert [charge for charge, _, _ in episodes] == pytest.approx([3e-12, 4e-12], rel=1e-2)
    assert episodes[0][1] == 0.0 and episodes[-1][2] == time[-1]
    assert wf.largest_overlap(time, -high, low) == 0.0


# WHOLE BURST ON A KNOWN WAVEFORM
# The bench's clock crosses 50 % at 0.2 ns + 5 ns k, en rises at 503.5 ns, so the first
# clock after en is at 505.2 ns and the first break 87 clocks later.

PERIOD = 5e-9
EN_RISE = 503.5e-9
FIRST_BREAK_AT = round(505.2e-9 + (sequence.FIRST_BREAK - 1) * PERIOD, 13)  # on the 20 ps grid
DELAY = 3e-9   # make to the start of an output edge, so that no crossing falls on a clock edge
CROSSING_NS = 4.0  # make to the 50 % crossing of a 2 ns edge
VOLTS = {"vdd": 1.8, "v9": 9.0, "v7": 7.0, "v4": 4.0, "v5": 5.0, "v2": 2.0}


def clock_wave(time):
    phase = np.mod(time - 0.1e-9, PERIOD)
    return 1.8 * np.interp(phase, [0, 0.2e-9, 2.5e-9, 2.7e-9, PERIOD], [0, 1, 1, 0, 0])


def ramp_wave(time, start_level, events):
    """Piecewise-linear wave: each event (start, duration, level) ramps to level."""
    points_t, points_v = [0.0], [start_level]
    level = start_level
    for start, duration, target in events:
        points_t += [start, start + duration]
        points_v += [level, target]
        level = target
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def burst_edges(first_break=FIRST_BREAK_AT):
    """(side, rising, make time) of the eight transitions."""
    edges = [("a", rising, first_break + (at + 1) * PERIOD)
             for at, rising in zip(sequence.SIDE_A_BREAKS, sequence.SIDE_A_RISING)]
    edges += [("b", rising, first_break + (at + 1) * PERIOD)
              for at, rising in zip(sequence.SIDE_B_BREAKS, sequence.SIDE_B_RISING)]
    return edges


def side_waves(time, first_break, shifts, durations=None):
    """outa and outb of one burst, each edge starting DELAY after its make."""
    durations = durations or {}
    events = {"a": [], "b": []}
    for index, (side, rising, make) in enumerate(burst_edges(first_break)):
        low, high = (7.0, 9.0) if side == "a" else (0.0, 2.0)
        start = make + DELAY + shifts.get(index, 0.0)
        events[side].append((start, durations.get(index, 2e-9), high if rising else low))
    return ramp_wave(time, 7.0, events["a"]), ramp_wave(time, 0.0, events["b"])


def pulse(time, start, width, value):
    return np.where((time >= start) & (time < start + width), value, 0.0)


def synthetic_burst(durations=None, shifts=None, end=1.7e-6):
    """Burst as the sequence places it, with 2 ns edges (1 V/ns), current on all six rails
    (v7 takes energy back), a wake pulse on v9 and 1 uA of sleep current on vdd."""
    time = np.arange(0, end, 20e-12)
    constant = np.ones_like(time)
    outa, outb = side_waves(time, FIRST_BREAK_AT, shifts or {}, durations)
    data = {"time": time, "v(outa)": outa, "v(outb)": outb,
            "v(src_clk)": clock_wave(time), "v(en)": ramp_wave(time, 0.0, [(EN_RISE - 0.1e-9, 0.2e-9, 1.8),
                                                                           (1003.4e-9, 0.2e-9, 0.0)])}
    for name in ("v9", "v7", "v4", "v2"):
        data[f"v({name})"] = VOLTS[name] * constant
    for name in burst.RAILS:
        data[f"v(src_{name})"] = VOLTS[name] * constant
    for name in ("i(i_a_hi)", "i(i_a_lo)", "i(i_b_hi)", "i(i_b_lo)"):
        data[name] = 0.0 * constant

    # RAIL CURRENTS
    # Source currents flow into the + terminal, so a rail that delivers power reads negative.
    data["i(vv9)"] = -pulse(time, EN_RISE + 50e-9, 10e-9, 1e-3) - pulse(time, FIRST_BREAK_AT, 10e-9, 10e-3)
    data["i(vv7)"] = pulse(time, FIRST_BREAK_AT + 20 * PERIOD, 10e-9, 5e-3)
    data["i(vv4)"] = -pulse(time, FIRST_BREAK_AT + PERIOD, 10e-9, 1e-3)
    data["i(vv5)"] = -pulse(time, FIRST_BREAK_AT + 24 * PERIOD, 10e-9, 2e-3)
    data["i(vv2)"] = -pulse(time, FIRST_BREAK_AT + 24 * PERIOD, 10e-9, 3e-3)
    data["i(vvdd)"] = -1e-6 * constant - pulse(time, FIRST_BREAK_AT, 10e-9, 1e-3)
    return data


# Energy a frame of each rail in nJ: v9 wake 0.09 and burst 0.9, v7 takes 0.35 back, vdd 18 pJ
# and 1.8 uW over the frame.
FRAME_ENERGY_NJ = {"v9": 0.99, "v7": -0.35, "v4": 0.04, "v5": 0.1, "v2": 0.06, "vdd": 0.018 + 1.8e-6 * 106.4e-6 * 1e9}


def test_burst_figures_on_known_waveform():
    figures = burst.figures(synthetic_burst())
    assert figures["level_error_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["slew_min_vns"] == pytest.approx(1.0, rel=1e-3)
    for name in ("a_rise", "a_fall", "b_rise", "b_fall"):
        assert figures[f"slew_{name}_vns"] == pytest.approx(1.0, rel=1e-3)
    assert figures["duty_a_pct"] == pytest.approx(50.0, abs=1e-6)
    assert figures["duty_b_pct"] == pytest.approx(50.0, abs=1e-6)
    assert figures["shoot_max_pc"] == 0.0
    assert figures["held_a_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["held_b_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["floating_supply_error_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["outb_below_ground_v"] == 0.0


def test_burst_power_counts_every_rail_and_credits_no_return():
    figures = burst.figures(synthetic_burst())
    for name, energy in FRAME_ENERGY_NJ.items():
        assert figures[f"energy_{name}_nj"] == pytest.approx(energy, rel=2e-3), name
    delivered = sum(energy for energy in FRAME_ENERGY_NJ.values() if energy > 0)
    assert figures["avg_power_uw"] == pytest.approx(delivered / 106.4e-6 * 1e-9 * 1e6, rel=2e-3)
    assert figures["avg_power_credited_uw"] == pytest.approx(sum(FRAME_ENERGY_NJ.values()) * 1e-9 / 106.4e-6 * 1e6, rel=2e-3)


def test_burst_v7_energy_counts_the_charge_the_ringing_transducer_still_takes():
    # At the end the motional capacitor holds 0.25 V less than at rest (outa 7 V, outb 0 V),
    # so 4 pF times 0.25 V still comes from v7: 7 pJ more.
    data = synthetic_burst()
    plain = burst.figures(data)["energy_v7_nj"]
    data["v(xload.motion_c)"] = np.full_like(data["time"], 0.25)
    assert burst.figures(data)["energy_v7_nj"] == pytest.approx(plain + 7.0 * 4e-12 * 0.25 * 1e9, rel=1e-6)
    data["v(xload.motion_c)"] = np.zeros_like(data["time"])
    assert burst.figures(data)["energy_v7_nj"] == pytest.approx(plain, rel=1e-9)


def test_burst_sleep_span_ends_at_en():
    data = synthetic_burst()
    start, stop = burst.sleep_spans(data)["sleep_"]
    assert start == 0.0
    assert stop == pytest.approx(EN_RISE, abs=0.1e-9)


@pytest.mark.parametrize("index", range(8))
def test_burst_slew_takes_each_edge_as_the_worst(index):
    figures = burst.figures(synthetic_burst(durations={index: 4e-9}))
    assert figures["slew_min_vns"] == pytest.approx(0.5, rel=1e-3)
    side, rising, _ = burst_edges()[index]
    name = f"slew_{side}_{'rise' if rising else 'fall'}_vns"
    assert figures[name] == pytest.approx(0.5, rel=1e-3)


# Plateau middles: rest before the burst, high, low, high, low, rest after it.
PLATEAU_MIDDLES = [FIRST_BREAK_AT - 60e-9] + [FIRST_BREAK_AT + (at + 12) * PERIOD for at in (0, 20, 40, 60)] + [1.5e-6]


@pytest.mark.parametrize("index", range(6))
@pytest.mark.parametrize("side", ["v(outa)", "v(outb)"])
def test_burst_level_error_sees_a_dip_in_each_plateau(index, side):
    data = synthetic_burst()
    dip = (data["time"] > PLATEAU_MIDDLES[index]) & (data["time"] < PLATEAU_MIDDLES[index] + 40e-9)
    data[side] = np.where(dip, data[side] - 0.3, data[side])
    assert burst.figures(data)["level_error_v"] == pytest.approx(0.3, rel=1e-6)


def test_burst_with_a_third_pulse_fails():
    data = synthetic_burst()
    data["v(outb)"] = data["v(outb)"] + ramp_wave(data["time"], 0.0, [(1.45e-6, 2e-9, 2.0), (1.5e-6, 2e-9, 0.0)])
    with pytest.raises(wf.MeasureError):
        burst.figures(data)


def test_burst_edge_delays_on_known_waveform():
    figures = burst.figures(synthetic_burst())
    for side in ("a", "b"):
        for index in range(1, 5):
            assert figures[f"edge_{side}_{index}_delay_ns"] == pytest.approx(CROSSING_NS, abs=1e-3)
    assert figures["edge_delay_max_ns"] == pytest.approx(CROSSING_NS, abs=1e-3)
    assert figures["edge_delay_min_ns"] == pytest.approx(CROSSING_NS, abs=1e-3)


@pytest.mark.parametrize("index", range(8))
def test_burst_one_late_edge_is_timed_from_its_make(index):
    figures = burst.figures(synthetic_burst(shifts={index: 5e-9}))
    side, rising, _ = burst_edges()[index]
    number = 1 + sum(1 for edge in burst_edges()[:index] if edge[0] == side)
    assert figures[f"edge_{side}_{number}_delay_ns"] == pytest.approx(CROSSING_NS + 5.0, abs=1e-3)
    assert figures["edge_delay_max_ns"] == pytest.approx(CROSSING_NS + 5.0, abs=1e-3)
    assert figures["edge_delay_min_ns"] == pytest.approx(CROSSING_NS, abs=1e-3)


@pytest.mark.parametrize("lag", [4, 5])
def test_burst_side_b_lag_is_seen_on_every_side_b_edge(lag):
    late = (lag - sequence.SIDE_B_LAG) * PERIOD
    figures = burst.figures(synthetic_burst(shifts={index: late for index in range(4, 8)}))
    for index in range(1, 5):
        assert figures[f"edge_a_{index}_delay_ns"] == pytest.approx(CROSSING_NS, abs=1e-3)
        assert figures[f"edge_b_{index}_delay_ns"] == pytest.approx(CROSSING_NS + late * 1e9, abs=1e-3)
    assert figures["edge_delay_max_ns"] == pytest.approx(CROSSING_NS + late * 1e9, abs=1e-3)


@pytest.mark.parametrize("index", [0, 3, 4, 7])
def test_burst_edge_before_its_make_fails(index):
    with pytest.raises(wf.MeasureError):
        burst.figures(synthetic_burst(shifts={index: -6e-9}))


def test_burst_with_a_longer_half_period_is_late():
    # A half period of 25 clocks moves every later edge by 5 clocks or more.
    shifts = {index: (5 * PERIOD if at >= 20 else 0.0) * (at // 20)
              for index, at in enumerate(list(sequence.SIDE_A_BREAKS) + [at - 3 for at in sequence.SIDE_B_BREAKS])}
    figures = burst.figures(synthetic_burst(shifts=shifts, end=2e-6))
    assert figures["edge_a_2_delay_ns"] == pytest.approx(CROSSING_NS + 25.0, abs=1e-3)
    assert figures["edge_delay_max_ns"] == pytest.approx(CROSSING_NS + 100.0, abs=1e-3)


@pytest.mark.parametrize("shift", [(3e-9, 0.0), (0.0, 3e-9)])
def test_burst_duty_takes_the_worst_half_of_its_own_side(shift):
    # Side B's falls are moved, so side B's duty moves and side A's does not.
    figures = burst.figures(synthetic_burst(shifts={5: shift[0], 7: shift[1]}))
    assert figures["duty_b_pct"] == pytest.approx(51.5, abs=1e-3)
    assert figures["duty_a_pct"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("start", [EN_RISE + 100e-9, FIRST_BREAK_AT + 21 * PERIOD, FIRST_BREAK_AT + 64 * PERIOD, 1.65e-6])
@pytest.mark.parametrize("pair", [("i(i_a_hi)", "i(i_a_lo)"), ("i(i_b_hi)", "i(i_b_lo)")])
def test_burst_overlap_is_seen_anywhere_after_en(start, pair):
    data = synthetic_burst()
    data[pair[0]] = data[pair[0]] + pulse(data["time"], start, 2e-9, 1e-3)
    data[pair[1]] = data[pair[1]] + pulse(data["time"], start, 2e-9, 3e-3)
    data[pair[1]] = data[pair[1]] - pulse(data["time"], start - 5e-9, 2e-9, 1e-3)  # gate charge, backwards
    assert burst.figures(data)["shoot_max_pc"] == pytest.approx(2.0, rel=0.02)


def test_burst_overlap_spread_over_fifty_nanoseconds_is_whole():
    # 5 pC over 50 ns placed across the clock-aligned 10-clock boundaries.
    data = synthetic_burst()
    start = FIRST_BREAK_AT + 12.5e-9
    data["i(i_b_hi)"] = data["i(i_b_hi)"] + pulse(data["time"], start, 50e-9, 0.1e-3)
    data["i(i_b_lo)"] = data["i(i_b_lo)"] + pulse(data["time"], start, 50e-9, 0.3e-3)
    figures = burst.figures(data)
    assert figures["shoot_max_pc"] == pytest.approx(5.0, rel=1e-3)
    assert figures["shoot_b_max_pc"] == pytest.approx(5.0, rel=1e-3)
    assert figures["shoot_a_max_pc"] == 0.0


@pytest.mark.parametrize("charges", [(2.0, 3.0), (3.0, 2.0)])
def test_burst_overlap_takes_the_worse_side(charges):
    data = synthetic_burst()
    for side, charge in zip("ab", charges):
        data[f"i(i_{side}_hi)"] = data[f"i(i_{side}_hi)"] + pulse(data["time"], 1.2e-6, 2e-9, charge * 0.5e-3)
        data[f"i(i_{side}_lo)"] = data[f"i(i_{side}_lo)"] + pulse(data["time"], 1.2e-6, 2e-9, 4e-3)
    figures = burst.figures(data)
    assert figures["shoot_max_pc"] == pytest.approx(3.0, rel=0.02)
    assert figures["shoot_a_max_pc"] == pytest.approx(charges[0], rel=0.02)
    assert figures["shoot_b_max_pc"] == pytest.approx(charges[1], rel=0.02)


def test_burst_peak_switch_currents_are_magnitudes_of_their_own_switch():
    data = synthetic_burst()
    for index, switch in enumerate(burst.SWITCHES):
        sign = -1 if index % 2 else 1
        data[f"i(i_{switch})"] = data[f"i(i_{switch})"] + sign * pulse(data["time"], 1.1e-6 + index * 20e-9, 3e-9,
                                                                       (index + 1) * 10e-3)
        data[f"i(i_{switch})"] = data[f"i(i_{switch})"] - sign * pulse(data["time"], 1.4e-6, 3e-9, 1e-3)
    figures = burst.figures(data)
    for index, switch in enumerate(burst.SWITCHES):
        assert figures[f"i_{switch}_peak_ma"] == pytest.approx((index + 1) * 10.0), switch


def test_burst_fails_on_a_missing_or_broken_vector():
    data = synthetic_burst()
    del data["i(i_b_lo)"]
    with pytest.raises(wf.MeasureError):
        burst.figures(data)
    for name in ("v(outb)", "i(i_a_hi)", "v(src_v2)", "i(vv5)"):
        data = synthetic_burst()
        data[name] = data[name].copy()
        data[name][len(data[name]) // 2] = np.nan
        with pytest.raises(wf.MeasureError):
            burst.figures(data)


def test_burst_held_side_is_measured_on_the_other_sides_edge():
    data = synthetic_burst()
    make = burst_edges()[5][2]    # side B falls, side A held high
    data["v(outa)"] = data["v(outa)"] - ramp_wave(data["time"], 0.0, [(make + 4e-9, 1e-9, 0.7), (make + 6e-9, 1e-9, 0.0)])
    figures = burst.figures(data)
    assert figures["held_a_v"] == pytest.approx(0.7, rel=1e-3)
    assert figures["held_a_2_v"] == pytest.approx(0.7, rel=1e-3)
    assert figures["held_b_v"] == pytest.approx(0.0, abs=1e-9)


def test_burst_floating_supply_dip():
    data = synthetic_burst()
    data["v(v9)"] = data["v(v9)"] - ramp_wave(data["time"], 0.0, [(1.1e-6, 1e-9, 0.3), (1.102e-6, 1e-9, 0.0)])
    figures = burst.figures(data)
    assert figures["floating_supply_error_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["floating_supply_min_v"] == pytest.approx(4.7, rel=1e-4)


def test_burst_without_clock_fails():
    data = synthetic_burst()
    data["v(src_clk)"] = 0.0 * data["time"]
    with pytest.raises(wf.MeasureError):
        burst.figures(data)


def test_latch_figures_take_both_shifters_and_both_directions():
    time = np.linspace(0, 1e-6, 1001)
    data = {"time": time, "v(v9)": 9 + 0 * time, "v(v4)": 4 + 0 * time,
            "v(src_v9)": 9 + 0 * time, "v(src_v4)": 4 + 0 * time}
    for shifter in burst.SHIFTERS:
        for node in burst.LATCH_NODES:
            data[f"v(xana.{shifter}.{node})"] = 6 + 0 * time
    data["v(xana.xls_a_lo.qb)"] = np.where(time > 5e-7, 3.75, 6.0)
    data["v(xana.xls_a_hi.q)"] = np.where(time > 5e-7, 9.1, 6.0)
    assert burst.latch_figures(data) == pytest.approx(
        {"latch_below_vlo_v": 0.25, "latch_above_vhi_v": 0.1, "floating_excess_v": 0.25})


def test_floating_excess_adds_the_supply_overshoot_at_the_same_instant():
    time = np.linspace(0, 1e-6, 1001)
    data = {"time": time, "v(v4)": 4 + 0 * time, "v(src_v9)": 9 + 0 * time, "v(src_v4)": 4 + 0 * time}
    data["v(v9)"] = np.where((time > 2e-7) & (time < 3e-7), 9.2, 9.0)      # overshoot 0.2 V
    for shifter in burst.SHIFTERS:
        for node in burst.LATCH_NODES:
            data[f"v(xana.{shifter}.{node})"] = 6 + 0 * time
    data["v(xana.xls_a_hi.qb)"] = np.where((time > 2.5e-7) & (time < 2.6e-7), 3.9, 6.0)   # 0.1 V below v4, inside it
    data["v(xana.xls_a_lo.q)"] = np.where(time > 8e-7, 3.8, 6.0)                          # 0.2 V below v4, later
    figures = burst.latch_figures(data)
    assert figures["floating_excess_v"] == pytest.approx(0.3)
    assert figures["latch_below_vlo_v"] == pytest.approx(0.2)


# DEVICE STRESS

def stress_record():
    time = np.linspace(0, 10e-9, 101)
    data = {"time": time}
    for name, value in (("a", 9.0), ("b", 3.4), ("c", 4.0), ("d", 1.8), ("e", 0.0)):
        data[f"v({name})"] = value + 0 * time
    data["v(b)"] = np.where(time > 5e-9, 3.4, 4.0)
    return data


def test_stress_finds_the_worst_device_of_each_class():
    devices = stress.read_devices(CASES / "devices_listing.txt")
    assert [kind for _, kind, _ in devices] == ["hv", "hv", "thin"]
    values, places = stress.figures(devices, stress_record())
    assert values["stress_hv_gate_v"] == pytest.approx(5.6)       # m2: gate b at 3.4 V, source a at 9 V
    assert values["stress_hv_drain_v"] == pytest.approx(9.0)      # m1: drain a, source 0
    assert values["stress_thin_v"] == pytest.approx(1.8)
    assert places["stress_hv_gate_v"].startswith("m.xana.x2.m2") and places["stress_hv_gate_v"].endswith("gs")


def test_capacitors_are_classed_by_the_kit_subcircuit_that_made_them():
    capacitors = stress.read_capacitors(CASES / "devices_listing.txt", CASES / "deck_listing.txt")
    assert [(name, kind) for name, kind, _ in capacitors] == [
        ("c.xana.xc_a.c1", "mim"), ("c.xana.xc_b.c1", "mim"), ("c.xana.xc_v.cm1", "vpp"), ("c.xana.xc_v.cli1_b", "vpp")]
    values, places = stress.capacitor_figures(capacitors, stress_record())
    assert values["mim_v"] == pytest.approx(5.0)    # a at 9 V, c at 4 V; the 9 V wiring capacitors are not the kit's
    assert values["vpp_v"] == pytest.approx(4.0)    # the later of the two VPP elements
    assert places == {"mim_v": "c.xana.xc_a.c1", "vpp_v": "c.xana.xc_v.cli1_b"}
    reversed_values, _ = stress.capacitor_figures(capacitors[::-1], stress_record())
    assert reversed_values == values


def test_capacitor_voltage_counts_either_sign():
    capacitors = [("c.xana.xc.c1", "mim", ("e", "a")), ("c.xana.xv.cm1", "vpp", ("e", "d"))]
    values, _ = stress.capacitor_figures(capacitors, stress_record())
    assert values == pytest.approx({"mim_v": 9.0, "vpp_v": 1.8})


def test_capacitors_fail_without_a_listing_a_class_or_a_node(tmp_path):
    with pytest.raises(wf.MeasureError):
        stress.read_capacitors(CASES / "devices_listing.txt", tmp_path / "missing.txt")
    with pytest.raises(wf.MeasureError):
        stress.read_capacitors(tmp_path / "missing.txt", CASES / "deck_listing.txt")
    (tmp_path / "garbled.txt").write_text("no subcircuit here\n")
    with pytest.raises(wf.MeasureError):
        stress.read_capacitors(CASES / "devices_listing.txt", tmp_path / "garbled.txt")
    capacitors = stress.read_capacitors(CASES / "devices_listing.txt", CASES / "deck_listing.txt")
    with pytest.raises(wf.MeasureError):
        stress.capacitor_figures([c for c in capacitors if c[1] == "mim"], stress_record())
    data = stress_record()
    del data["v(c)"]
    with pytest.raises(wf.MeasureError):
        stress.capacitor_figures(capacitors, data)


def test_stress_takes_the_source_from_the_bias_of_a_symmetric_device(tmp_path):
    (tmp_path / "listing.txt").write_text(
        "  1 : m.xana.x1.msky130_fd_pr__nfet_g5v0d10v5 e e p e model l=1\n"
        "  2 : m.xana.x2.msky130_fd_pr__pfet_g5v0d10v5 q q e q model l=1\n"
        "  3 : m.xana.x3.msky130_fd_pr__nfet_01v8 r r e e model l=1\n")
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time}
    for name, value in (("p", 9.0), ("q", 9.0), ("r", 1.0), ("e", 0.0)):
        data[f"v({name})"] = value + 0 * time
    values, places = stress.figures(stress.read_devices(tmp_path / "listing.txt"), data)
    assert values["stress_hv_gate_v"] == pytest.approx(0.0)      # gates sit on each source
    assert values["stress_hv_drain_v"] == pytest.approx(9.0)
    assert places["stress_hv_drain_v"].startswith("m.xana.x1")


def test_stress_fails_on_a_missing_node_or_an_unknown_device(tmp_path):
    devices = stress.read_devices(CASES / "devices_listing.txt")
    data = stress_record()
    del data["v(c)"]
    with pytest.raises(wf.MeasureError):
        stress.figures(devices, data)
    (tmp_path / "unknown.txt").write_text("  12 : m.xana.x9.msky130_fd_pr__nfet_g5v0d16v0 a b c e model l=1\n")
    with pytest.raises(wf.MeasureError):
        stress.read_devices(tmp_path / "unknown.txt")
    with pytest.raises(wf.MeasureError):
        stress.read_devices(tmp_path / "missing.txt")


# RESET

RESET_RELEASE = 528.5e-9
RESET_FIRST_BREAK = 530.2e-9 + (sequence.FIRST_BREAK - 1) * PERIOD


def synthetic_reset(end=1.6e-6, shifts=None):
    """Reset released with outa still high from the burst that it stopped; the wake refresh
    brings outa back to 7 V before the burst that the release requests."""
    time = np.arange(0, end, 20e-12)
    constant = np.ones_like(time)
    outa, outb = side_waves(time, RESET_FIRST_BREAK, shifts or {})
    refresh = RESET_RELEASE + 60 * PERIOD
    outa = np.where(time < RESET_FIRST_BREAK, np.interp(time, [refresh, refresh + 2e-9], [9.0, 7.0]), outa)
    data = {"time": time, "v(outa)": outa, "v(outb)": outb, "v(v9)": 9 * constant, "v(v7)": 7 * constant,
            "v(src_clk)": clock_wave(time),
            "v(src_rst)": ramp_wave(time, 0.0, [(53.4e-9, 0.2e-9, 1.8), (508.4e-9, 0.2e-9, 0.0),
                                               (RESET_RELEASE - 0.1e-9, 0.2e-9, 1.8)])}
    for name in ("v9", "v7", "v4", "v2"):
        data[f"v(src_{name})"] = VOLTS[name] * constant
    for name in ("i(i_a_hi)", "i(i_a_lo)", "i(i_b_hi)", "i(i_b_lo)"):
        data[name] = 0.0 * constant
    return data


def test_reset_figures_on_known_waveform():
    figures = reset.figures(synthetic_reset())
    assert figures["rest_error_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["shoot_max_pc"] == 0.0
    assert figures["edge_delay_max_ns"] == pytest.approx(CROSSING_NS, abs=1e-3)
    for side in ("a", "b"):
        for index in range(1, 5):
            assert figures[f"edge_{side}_{index}_delay_ns"] == pytest.approx(CROSSING_NS, abs=1e-3)


@pytest.mark.parametrize("index", range(8))
def test_reset_burst_times_each_edge(index):
    figures = reset.figures(synthetic_reset(shifts={index: 5e-9}))
    side, _, _ = burst_edges()[index]
    number = 1 + sum(1 for edge in burst_edges()[:index] if edge[0] == side)
    assert figures[f"edge_{side}_{number}_delay_ns"] == pytest.approx(CROSSING_NS + 5.0, abs=1e-3)
    assert figures["edge_delay_max_ns"] == pytest.approx(CROSSING_NS + 5.0, abs=1e-3)


def test_reset_burst_side_b_lag_and_early_edge():
    figures = reset.figures(synthetic_reset(shifts={index: PERIOD for index in range(4, 8)}))
    assert figures["edge_b_1_delay_ns"] == pytest.approx(CROSSING_NS + 5.0, abs=1e-3)
    assert figures["edge_a_1_delay_ns"] == pytest.approx(CROSSING_NS, abs=1e-3)
    with pytest.raises(wf.MeasureError):
        reset.figures(synthetic_reset(shifts={6: -6e-9}))
    with pytest.raises(wf.MeasureError):
        reset.figures(synthetic_reset(shifts={1: -6e-9}))


def test_reset_sees_a_wrong_rest_level_and_a_missing_pulse():
    data = synthetic_reset()
    data["v(outa)"] = np.where(data["time"] > 1.5e-6, 7.8, data["v(outa)"])
    assert reset.figures(data)["rest_error_v"] == pytest.approx(0.8)
    data["v(outa)"] = np.where(data["time"] > 1.5e-6, 9.0, data["v(outa)"])
    with pytest.raises(wf.MeasureError):
        reset.figures(data)
    data = synthetic_reset()
    data["v(src_rst)"] = np.where(data["time"] > 100e-9, 1.8, data["v(src_rst)"])
    with pytest.raises(wf.MeasureError):
        reset.figures(data)


# RAMP AND SLEEP

def synthetic_ramp(plateau=9.0, glitch=0.0, en_edge=0.0, shift=0.0):
    time = np.arange(0, 11.2e-6, 0.25e-9)
    rails = np.clip(time / 10e-6, 0, 1)
    v9, v7, v4 = 9 * rails, 7 * rails, 4 * rails
    en_rise = 10.5035e-6
    first = 10.5052e-6
    make = first + sequence.FIRST_BREAK * PERIOD
    edge = make + DELAY + shift
    outa = np.where(time < edge, v7 + 0.05, np.interp(time, [edge, edge + 2e-9], [7, plateau]))
    outa = outa + glitch * ((time > en_rise + 50e-9) & (time < en_rise + 60e-9))
    current_hi = np.where((time > 2e-6) & (time < 3e-6), 4e-6, 0.0)
    current_lo = np.where((time > 2.5e-6) & (time < 4e-6), -7e-6, 0.0)
    clock = np.where(time > 10.4e-6, clock_wave(time), 0.0)
    return {"time": time, "v(outa)": outa, "v(outb)": 0 * time, "v(v9)": v9, "v(v7)": v7, "v(v4)": v4,
            "v(en)": np.interp(time, [en_rise - en_edge / 2, en_rise + en_edge / 2 + 1e-15], [0.0, 1.8]), "v(src_clk)": clock,
            "v(xana.gate_a_hi)": v9, "v(xana.gate_a_lo)": v4,
            "i(i_a_hi)": current_hi, "i(i_a_lo)": current_lo, "i(i_b_hi)": 0 * time, "i(i_b_lo)": 0 * time}, en_rise, edge + 1e-9


def test_ramp_figures_on_known_waveform():
    data, en_rise, crossing = synthetic_ramp()
    figures = ramp.figures(data)
    assert figures["overlap_a_ua"] == pytest.approx(4.0, rel=1e-6)
    assert figures["overlap_b_ua"] == 0.0
    assert figures["track_a_v"] == pytest.approx(0.05, rel=1e-6)
    assert figures["wake_ns"] == pytest.approx((crossing - en_rise) * 1e9, abs=0.3)


@pytest.mark.parametrize("case", [{"plateau": 8.5}, {"glitch": 0.5}])
def test_ramp_wake_with_a_wrong_plateau_or_an_early_move_fails(case):
    data, _, _ = synthetic_ramp(**case)
    with pytest.raises(wf.MeasureError):
        ramp.figures(data)


def test_sleep_sums_rail_magnitudes():
    time = np.linspace(0, 3e-6, 3001)
    data = {"time": time}
    for name, current in zip(sleep.RAILS, (-1e-6, 2e-6, -0.5e-6, 0.0, 0.0, 0.25e-6)):
        data[f"i(v{name})"] = current * np.ones_like(time)
    assert sleep.figures(data)["i_total_ua"] == pytest.approx(3.75, rel=1e-9)


def test_burst_rest_levels_are_read_side_by_side():
    # Both sides off by the same amount after the burst leave the differential voltage right.
    data = synthetic_burst()
    late = data["time"] > 1.5e-6
    data["v(outa)"] = np.where(late, data["v(outa)"] + 0.3, data["v(outa)"])
    data["v(outb)"] = np.where(late, data["v(outb)"] + 0.3, data["v(outb)"])
    figures = burst.figures(data)
    assert figures["level_error_v"] == pytest.approx(0.3, rel=1e-6)
    assert figures["rest_b_error_v"] == pytest.approx(0.3, rel=1e-6)


def test_stress_counts_drain_source_and_gate_drain(tmp_path):
    (tmp_path / "listing.txt").write_text(
        "  1 : m.xana.x1.msky130_fd_pr__nfet_g5v0d10v5 p e q q model l=1\n"
        "  2 : m.xana.x2.msky130_fd_pr__nfet_01v8 r g e g model l=1\n")
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time}
    for name, value in (("p", 10.0), ("q", 9.0), ("r", 2.1), ("g", 1.0), ("e", 0.0)):
        data[f"v({name})"] = value + 0 * time
    values, places = stress.figures(stress.read_devices(tmp_path / "listing.txt"), data)
    assert values["stress_hv_drain_v"] == pytest.approx(10.0)
    assert places["stress_hv_drain_v"].endswith("gd")
    assert values["stress_thin_v"] == pytest.approx(2.1)
    assert places["stress_thin_v"].endswith("ds")


def test_ramp_overlap_covers_the_wake_refresh():
    data, en_rise, _ = synthetic_ramp()
    refresh = (data["time"] > en_rise + 120e-9) & (data["time"] < en_rise + 125e-9)
    data["i(i_b_hi)"] = np.where(refresh, 30e-6, data["i(i_b_hi)"])
    data["i(i_b_lo)"] = np.where(refresh, 20e-6, data["i(i_b_lo)"])
    assert ramp.figures(data)["overlap_b_ua"] == pytest.approx(20.0, rel=1e-6)


def test_reset_rest_level_of_side_b():
    data = synthetic_reset()
    data["v(outb)"] = np.where(data["time"] > 1.45e-6, 0.4, data["v(outb)"])
    assert reset.figures(data)["rest_error_v"] == pytest.approx(0.4)


# FAULTS THAT A FIGURE MUST NOT HIDE

def test_burst_outb_below_ground_and_outa_above_v9():
    data = synthetic_burst()
    time = data["time"]
    data["v(outb)"] = data["v(outb)"] - 0.25 * ((time > 1.45e-6) & (time < 1.452e-6))
    data["v(outa)"] = data["v(outa)"] + 0.2 * ((time > 1.0e-6) & (time < 1.002e-6))
    figures = burst.figures(data)
    assert figures["outb_below_ground_v"] == pytest.approx(0.25)
    assert figures["outb_min_v"] == pytest.approx(-0.25)
    assert figures["outa_above_v9_v"] == pytest.approx(0.2)
    assert figures["outa_max_v"] == pytest.approx(9.2)
    clean = burst.figures(synthetic_burst())
    assert clean["outb_below_ground_v"] == 0.0 and clean["outa_above_v9_v"] == 0.0


@pytest.mark.parametrize("falls", [(1, 3), (3, 1), (5, 7), (7, 5)])
def test_burst_duty_below_fifty_is_the_worst_half(falls):
    early, _ = falls
    side = burst_edges()[early][0]
    figures = burst.figures(synthetic_burst(shifts={early: -3e-9}))
    assert figures[f"duty_{side}_pct"] == pytest.approx(48.5, abs=1e-3)


@pytest.mark.parametrize("plateau", range(4))
def test_burst_level_error_sees_a_dip_at_the_start_of_each_plateau(plateau):
    makes = [1] + [at + 1 for at in sequence.SIDE_B_BREAKS[:3]]
    start = FIRST_BREAK_AT + makes[plateau] * PERIOD + burst.SETTLE_S
    data = synthetic_burst()
    dip = (data["time"] > start + 0.5e-9) & (data["time"] < start + 3e-9)
    data["v(outa)"] = np.where(dip, data["v(outa)"] - 0.3, data["v(outa)"])
    assert burst.figures(data)["level_error_v"] == pytest.approx(0.3, rel=1e-6)


def test_burst_rest_level_starts_after_the_last_edge():
    # outa, held by A_LO, moves while side B makes its last edge; that belongs to the held side.
    data = synthetic_burst()
    make = burst_edges()[7][2]
    data["v(outa)"] = data["v(outa)"] - ramp_wave(data["time"], 0.0, [(make + 3e-9, 1e-9, 0.3), (make + 5e-9, 1e-9, 0.0)])
    figures = burst.figures(data)
    assert figures["held_a_4_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["rest_a_error_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["level_error_v"] == pytest.approx(0.0, abs=1e-9)


def test_burst_held_side_rise_is_seen():
    data = synthetic_burst()
    make = burst_edges()[4][2]    # side B rises, side A held low
    data["v(outa)"] = data["v(outa)"] + ramp_wave(data["time"], 0.0, [(make + 3e-9, 1e-9, 0.4), (make + 5e-9, 1e-9, 0.0)])
    assert burst.figures(data)["held_a_v"] == pytest.approx(0.4, rel=1e-3)


def test_burst_floating_supply_skips_the_first_twenty_nanoseconds():
    data = synthetic_burst()
    data["v(v9)"] = np.where(data["time"] < 10e-9, 8.0, data["v(v9)"])
    assert burst.figures(data)["floating_supply_error_v"] == pytest.approx(0.0, abs=1e-9)


def test_burst_fails_when_en_rises_before_the_sleep_window_settles():
    data = synthetic_burst()
    data["v(src_clk)"] = np.where(data["time"] < 350e-9, 0.0, data["v(src_clk)"])
    with pytest.raises(wf.MeasureError):
        burst.figures(data)


def test_reset_outb_below_ground_outa_above_v9_and_the_held_side_at_the_end():
    data = synthetic_reset()
    time = data["time"]
    data["v(outb)"] = data["v(outb)"] - 0.25 * ((time > 1.45e-6) & (time < 1.452e-6))
    data["v(outa)"] = data["v(outa)"] + 0.2 * ((time > 1.0e-6) & (time < 1.002e-6))
    make = burst_edges(RESET_FIRST_BREAK)[7][2]
    data["v(outa)"] = data["v(outa)"] - ramp_wave(time, 0.0, [(make + 3e-9, 1e-9, 0.3), (make + 5e-9, 1e-9, 0.0)])
    figures = reset.figures(data)
    assert figures["outb_below_ground_v"] == pytest.approx(0.25)
    assert figures["outa_above_v9_v"] == pytest.approx(0.2)
    assert figures["rest_error_v"] == pytest.approx(0.25)
    clean = reset.figures(synthetic_reset())
    assert clean["outb_below_ground_v"] == 0.0 and clean["outa_above_v9_v"] == 0.0


def test_reset_with_a_second_pull_or_a_crossing_in_the_dead_time_fails():
    data = synthetic_reset()
    data["v(src_rst)"] = np.where(data["time"] > 1.55e-6, 0.0, data["v(src_rst)"])
    with pytest.raises(wf.MeasureError):
        reset.figures(data)
    data = synthetic_reset()
    glitch = (data["time"] > RESET_FIRST_BREAK + 1e-9) & (data["time"] < RESET_FIRST_BREAK + 2e-9)
    data["v(outb)"] = np.where(glitch, 1.5, data["v(outb)"])
    with pytest.raises(wf.MeasureError):
        reset.figures(data)


def test_ramp_wake_is_timed_from_the_middle_of_en():
    data, en_rise, crossing = synthetic_ramp(en_edge=10e-9)
    assert ramp.figures(data)["wake_ns"] == pytest.approx((crossing - en_rise) * 1e9, abs=0.3)


def test_ramp_overlap_ends_at_the_first_break_and_gates_are_read():
    data, en_rise, _ = synthetic_ramp()
    first_break = 10.5052e-6 + (sequence.FIRST_BREAK - 1) * PERIOD
    dead = (data["time"] > first_break + 1e-9) & (data["time"] < first_break + 3e-9)
    data["i(i_a_hi)"] = np.where(dead, 30e-6, data["i(i_a_hi)"])
    data["i(i_a_lo)"] = np.where(dead, 30e-6, data["i(i_a_lo)"])
    figures = ramp.figures(data)
    assert figures["overlap_a_ua"] == pytest.approx(4.0, rel=1e-6)
    assert figures["gate_a_hi_off_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gate_a_lo_on_v"] == pytest.approx(0.0, abs=1e-9)


def test_ramp_track_sees_outa_below_v7():
    data, _, _ = synthetic_ramp()
    low = (data["time"] > 5e-6) & (data["time"] < 5.1e-6)
    data["v(outa)"] = np.where(low, data["v(v7)"] - 0.08, data["v(outa)"])
    assert ramp.figures(data)["track_a_v"] == pytest.approx(0.08, rel=1e-6)


def test_ramp_side_b_off_its_rail_or_an_early_edge_fails():
    data, en_rise, crossing = synthetic_ramp()
    before = (data["time"] > en_rise + 100e-9) & (data["time"] < en_rise + 110e-9)
    data["v(outb)"] = np.where(before, 0.2, data["v(outb)"])
    with pytest.raises(wf.MeasureError):
        ramp.figures(data)
    data, _, crossing = synthetic_ramp()
    data["v(outb)"] = np.where(data["time"] > crossing + 80e-9, 0.3, data["v(outb)"])
    with pytest.raises(wf.MeasureError):
        ramp.figures(data)
    data, _, _ = synthetic_ramp(shift=-5e-9)
    with pytest.raises(wf.MeasureError):
        ramp.figures(data)


def test_sleep_reads_the_last_microsecond_whole():
    # A long last step carries most of the charge, so a window one sample short reads low.
    time = np.concatenate((np.linspace(0, 2e-6, 2001), [2.5e-6]))
    data = {"time": time}
    for name in sleep.RAILS:
        data[f"i(v{name})"] = np.where(time > 2e-6, 10e-6, 1e-6)
    figures = sleep.figures(data)
    # Over 1.5 to 2.5 us: 0.5 us at 1 uA and a 0.5 us ramp from 1 to 10 uA.
    assert figures["i_vdd_ua"] == pytest.approx((0.5 * 1 + 0.5 * 5.5) / 1.0, rel=1e-3)
    assert figures["i_total_ua"] == pytest.approx(6 * 3.25, rel=1e-3)


def test_stress_ground_node_and_low_figures(tmp_path):
    (tmp_path / "listing.txt").write_text(
        "  1 : m.xana.x1.msky130_fd_pr__nfet_g5v0d10v5 p 0 0 0 model l=1\n"
        "  2 : m.xana.x2.msky130_fd_pr__nfet_01v8 r 0 0 0 model l=1\n")
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "v(p)": 0.6 + 0 * time, "v(r)": 0.4 + 0 * time}
    values, places = stress.figures(stress.read_devices(tmp_path / "listing.txt"), data)
    assert values == pytest.approx({"stress_hv_gate_v": 0.0, "stress_hv_drain_v": 0.6, "stress_thin_v": 0.4})
    assert places["stress_thin_v"].startswith("m.xana.x2")


def test_stress_thin_oxide_counts_either_sign(tmp_path):
    (tmp_path / "listing.txt").write_text(
        "  1 : m.xana.x1.msky130_fd_pr__nfet_g5v0d10v5 p e e e model l=1\n"
        "  2 : m.xana.x2.msky130_fd_pr__pfet_01v8 e g s s model l=1\n")
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "v(p)": 1.0 + 0 * time, "v(e)": 0 * time, "v(g)": 0.2 + 0 * time, "v(s)": 2.1 + 0 * time}
    values, places = stress.figures(stress.read_devices(tmp_path / "listing.txt"), data)
    assert values["stress_thin_v"] == pytest.approx(2.1)    # drain 2.1 V below source
    assert places["stress_thin_v"].endswith("ds")


def test_stress_class_and_polarity_come_from_the_device_name_alone(tmp_path):
    # Instance names that mention another class or polarity must not change either.
    (tmp_path / "listing.txt").write_text(
        "  1 : m.xana.xnfet_g5v0d10v5_pair.m1.msky130_fd_pr__pfet_01v8 a b a a model l=1\n"
        "  2 : m.xana.xnfet_01v8.m2.msky130_fd_pr__pfet_g5v0d10v5 c d e c model l=1\n")
    devices = stress.read_devices(tmp_path / "listing.txt")
    assert [kind for _, kind, _ in devices] == ["thin", "hv"]
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "v(a)": 1.8 + 0 * time, "v(b)": 0 * time,
            "v(c)": 9.0 + 0 * time, "v(d)": 4.0 + 0 * time, "v(e)": 7.0 + 0 * time}
    values, _ = stress.figures(devices, data)
    assert values["stress_hv_gate_v"] == pytest.approx(5.0)    # PMOS source is the higher terminal, c
    assert values["stress_hv_drain_v"] == pytest.approx(3.0)


@pytest.mark.parametrize("leaf", ["nfet_g5v0d10v5", "nfet_01v8"])
def test_stress_listing_without_a_device_class_fails(tmp_path, leaf):
    (tmp_path / "listing.txt").write_text(f"  1 : m.xana.x1.msky130_fd_pr__{leaf} a b c c model l=1\n")
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "v(a)": 0 * time, "v(b)": 0 * time, "v(c)": 0 * time}
    with pytest.raises(wf.MeasureError):
        stress.figures(stress.read_devices(tmp_path / "listing.txt"), data)


# POST SCRIPT

def write_ascii_raw(path, time, vectors):
    names = ["time"] + list(vectors)
    lines = ["Title: test record", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, at in enumerate(time):
        lines.append(f" {point}\t{at:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


def stress_run_folder(folder, monkeypatch, node_a=np.full(5, 9.0)):
    """A run folder with a known record, a stress record and the case listings, as SIGNOFF_DIR."""
    time = np.linspace(0, 1e-9, 5)
    write_ascii_raw(folder / "known.raw", time, {"v(out)": np.full(5, 1.5)})
    write_ascii_raw(folder / "stress.raw", time, {"v(a)": node_a, "v(b)": np.full(5, 3.4), "v(c)": np.full(5, 4.0),
                                                  "v(d)": np.full(5, 1.8), "v(e)": np.zeros(5)})
    shutil.copy(CASES / "devices_listing.txt", folder / "devices.txt")
    shutil.copy(CASES / "deck_listing.txt", folder / "deck.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr("sys.argv", ["known"])


def test_post_script_prints_stress_extra_figures_and_places(tmp_path, monkeypatch, capsys):
    stress_run_folder(tmp_path, monkeypatch)
    status = run("known.raw", lambda data: {"out_v": float(data["v(out)"][0])}, with_stress=True,
                 extra=lambda nodes: {"nodes": len(nodes) - 1})
    printed = capsys.readouterr().out
    assert status == 0
    for line in ("out_v = 1.5", "nodes = 5", "stress_hv_gate_v = 5.6", "stress_hv_drain_v = 9", "stress_thin_v = 1.8",
                 "mim_v = 5", "vpp_v = 4", "worst of stress_hv_gate_v: m.xana.x2.m2", "worst of mim_v: c.xana.xc_a.c1"):
        assert line in printed, line


def test_post_script_prints_the_stress_of_a_span_under_its_prefix(tmp_path, monkeypatch, capsys):
    # v(a) is 9 V only after 0.5 ns, so the span up to 0.5 ns sees 0.4 V less gate stress.
    stress_run_folder(tmp_path, monkeypatch, node_a=np.array([8.6, 8.6, 9.0, 9.0, 9.0]))
    status = run("known.raw", lambda data: {"out_v": float(data["v(out)"][0])}, with_stress=True,
                 spans=lambda data: {"early_": (0.0, 0.3e-9)})
    printed = capsys.readouterr().out
    assert status == 0
    for line in ("stress_hv_gate_v = 5.6", "early_stress_hv_gate_v = 5.2", "early_mim_v = 4.6",
                 "worst of early_stress_hv_gate_v: m.xana.x2.m2"):
        assert line in printed, line


def test_post_script_fails_on_a_span_without_samples(tmp_path, monkeypatch):
    stress_run_folder(tmp_path, monkeypatch)
    assert run("known.raw", lambda data: {}, with_stress=True, spans=lambda data: {"late_": (2e-9, 3e-9)}) == 1
