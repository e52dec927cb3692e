import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import burst_gates, sleep
from measure import waveform as wf
from test_measure import FIRST_BREAK_AT, synthetic_burst

ROOT = Path(__file__).parent.parent


# SLEEP
def synthetic_sleep(currents, with_charge=True, wake_until=0.5e-6):
    """Rail currents with 1 mA spikes of 0.2 ns each clock, and each rail's integrated charge
    in the units of benches/sleep_charge.spice. The samples miss every spike."""
    time = np.arange(0, 2e-6, 1e-9)
    fine = np.arange(0, 2e-6, 10e-12)
    spike = np.where((fine % 5e-9) < 0.2e-9, 1e-3, 0.0)
    data = {"time": time, "v(wake)": np.where(time < wake_until, 1.8, 0.0), "v(vdd)": np.full_like(time, 1.8)}
    for name, current in currents.items():
        source = "i(vseq)" if name == "seq" else f"i(v{name})"
        sign = 1.0 if name == "seq" else -1.0
        drawn = current + (spike if name == "vdd" else np.zeros_like(fine))
        data[source] = sign * current * np.ones_like(time)
        if with_charge:
            charge = np.concatenate(([0.0], np.cumsum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(fine))))
            data[f"v(q_{name})"] = np.interp(time, fine, charge) / sleep.COULOMB_PER_VOLT
    return data


CURRENTS = {"vdd": 1e-6, "v9": 0.2e-6, "v7": 0.0, "v4": 0.05e-6, "v5": 0.0, "v2": 0.01e-6, "seq": 0.8e-6}


def test_sleep_current_comes_from_the_charge():
    # The spikes carry 1 mA for 0.2 ns each 5 ns, so 40 uA that the 1 ns samples never see.
    figures = sleep.figures(synthetic_sleep(CURRENTS))
    assert figures["i_vdd_ua"] == pytest.approx(41.0, rel=1e-3)
    assert figures["i_total_ua"] == pytest.approx(41.26, rel=1e-3)
    assert figures["i_logic_ua"] == pytest.approx(0.8, rel=1e-3)


def test_sleep_current_without_charge_takes_the_samples():
    figures = sleep.figures(synthetic_sleep(CURRENTS, with_charge=False))
    assert figures["i_vdd_ua"] == pytest.approx(1.0, rel=1e-9)
    assert figures["i_logic_ua"] == pytest.approx(0.8, rel=1e-9)


def test_sleep_window_with_the_wake_latch_set_fails():
    with pytest.raises(wf.MeasureError):
        sleep.figures(synthetic_sleep(CURRENTS, wake_until=1.5e-6))


def test_sleep_with_the_wake_latch_clear_throughout_is_read():
    data = synthetic_sleep(CURRENTS, wake_until=0.0)
    data["v(wake)"] = data["v(wake)"] + 1e-3 * np.linspace(0, 1, data["time"].size)
    assert sleep.figures(data)["i_logic_ua"] == pytest.approx(0.8, rel=1e-3)


def test_sleep_window_starts_where_the_bench_marks_it():
    # 1 uA until 1.6 us and 3 uA after it on v9: the marked window from 1.6 us reads 3 uA,
    # the last microsecond 1.8 uA.
    data = synthetic_sleep(CURRENTS)
    time = data["time"]
    drawn = np.where(time < 1.6e-6, 1e-6, 3e-6)
    data["v(q_v9)"] = np.concatenate(([0.0], np.cumsum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(time)))) / sleep.COULOMB_PER_VOLT
    assert sleep.figures(data)["i_v9_ua"] == pytest.approx(1.8, rel=1e-2)
    data["v(window)"] = np.where(time < 1.6e-6, 0.0, 1.0)
    assert sleep.figures(data)["i_v9_ua"] == pytest.approx(3.0, rel=1e-2)


def test_sleep_with_b_lo_low_fails():
    data = synthetic_sleep(CURRENTS)
    data["v(seq_b_lo_on)"] = np.full_like(data["time"], 1.8)
    sleep.figures(data)
    data["v(seq_b_lo_on)"] = np.where(data["time"] < 1.8e-6, 1.8, 0.0)
    with pytest.raises(wf.MeasureError):
        sleep.figures(data)


# BURST WITH THE SEQUENCER
def test_logic_energy_and_share():
    # 1 uA of sleep current and one 10 ns pulse of 1 mA at 1.8 V, the logic's alone.
    data = synthetic_burst()
    time = data["time"]
    data["i(vseq)"] = 1e-6 + np.where((time >= FIRST_BREAK_AT) & (time < FIRST_BREAK_AT + 10e-9), 1e-3, 0.0)
    figures = burst_gates.figures(data)
    expected_nj = (1.8 * 1e-3 * 10e-9 + 1.8 * 1e-6 * burst_gates.burst.FRAME_S) * 1e9
    assert figures["energy_logic_nj"] == pytest.approx(expected_nj, rel=2e-3)
    assert figures["logic_share_pct"] == pytest.approx(100 * figures["logic_power_uw"] / figures["avg_power_uw"])


# SEQUENCER CELLS
def test_every_sequencer_cell_is_taken_from_its_layout():
    # A flow that picks another cell would leave it on the kit's netlist, which has no junctions.
    netlist = ROOT / "build/flow/ps_seq_gates.spice"
    used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", netlist.read_text()))
    config = tomllib.loads((ROOT / "signoff/plate_swing.toml").read_text())
    extracted = {cell["name"] for cell in config["cell"] if cell.get("parasitics") == "c"}
    assert used <= set(config["library"]["cells"])
    assert used <= extracted
