import math
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import bench, fit, schedule

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def ramp(start, stop, low, high, rising, length=100e-9, samples=20001):
    """Time and a straight edge from start to stop between low and high."""
    time = np.linspace(0.0, length, samples)
    share = np.clip((time - start) / (stop - start), 0.0, 1.0)
    value = low + (high - low) * (share if rising else 1 - share)
    return time, value


# LOG VALUES

def test_log_values_read():
    table = fit.values((CASES / "model_switches.log").read_text())
    assert table["r_a_hi_0"] == pytest.approx(10.592417699)
    assert table["c_unit"] == pytest.approx(1.818045e-12)


def test_garbled_log_value_fails():
    with pytest.raises(MeasureError):
        fit.values((CASES / "model_switches_garbled.log").read_text())


def test_missing_log_value_fails():
    table = fit.values((CASES / "model_switches.log").read_text())
    with pytest.raises(MeasureError):
        fit.need(table, "r_a_lo_0")


# CHANNEL FIT

def test_channel_fit_recovers_known_switch():
    vgs = np.array([5.0, 4.0, 3.0, 2.25, 5.0, 4.0, 3.0, 2.25])
    vsb = np.array([0.0] * 4 + [2.0] * 4)
    resistance = 1 / fit.conductance(0.08, 0.9, 0.3, 0.25, vgs, vsb)
    k, vt, theta, gamma, misfit = fit.channel(vgs, vsb, resistance)
    assert misfit < 0.1
    assert k == pytest.approx(0.08, rel=0.01)
    assert vt == pytest.approx(0.9, abs=0.01)
    assert theta == pytest.approx(0.3, rel=0.02)
    assert gamma == pytest.approx(0.25, abs=0.005)


def test_channel_fit_without_body_bias_has_no_gamma():
    vgs = np.array([5.0, 4.0, 3.0, 2.25])
    resistance = 1 / fit.conductance(0.05, 1.0, 0.3, 0.0, vgs, np.zeros(4))
    assert fit.channel(vgs, np.zeros(4), resistance)[3] == 0.0


def test_biased_channel_fit_with_too_few_runs_fails():
    vgs = np.array([5.0, 4.0, 5.0, 4.5])
    vsb = np.array([0.0, 0.0, 2.0, 2.0])
    resistance = 1 / fit.conductance(0.08, 0.9, 0.3, 0.25, vgs, vsb)
    with pytest.raises(MeasureError):
        fit.channel(vgs, vsb, resistance)


def test_channel_fit_refuses_negative_resistance():
    with pytest.raises(MeasureError):
        fit.channel([5.0, 4.0, 3.0], [0.0, 0.0, 0.0], [10.0, -12.0, 15.0])


# GATE EDGES AND DRIVERS

def test_gate_edge_of_known_ramp():
    time, gate = ramp(20e-9, 21e-9, 4.0, 9.0, rising=False)
    middle, span, share = fit.gate_edge(time, gate, 4.0, 9.0, False, 19e-9)
    assert middle == pytest.approx(20.5e-9, abs=1e-12)
    assert span == pytest.approx(0.8e-9, rel=1e-3)
    assert share == pytest.approx(0.5, abs=1e-3)


def test_gate_edge_of_wrong_polarity_fails():
    time, gate = ramp(20e-9, 21e-9, 4.0, 9.0, rising=False)
    with pytest.raises(MeasureError):
        fit.gate_edge(time, gate, 4.0, 9.0, True, 19e-9)


def test_driver_recovers_constant_load():
    # A gate of 1 pF pulled over 5 V by 5 mA * tanh(x / 1 V), reached by the delay stage after 2 ns
    capacitance, current, knee, swing, stage = 1e-12, 5e-3, 1.0, 5.0, 2e-9

    def time(first, second):
        return capacitance * knee / current * math.log(math.sinh(first * swing / knee) / math.sinh(second * swing / knee))

    edge = time(0.9, 0.1)
    share = time(0.9, 0.5) / edge
    delay = stage * math.log(2) + time(1.0, 0.5)
    fitted = fit.driver(delay, edge, share, swing, lambda x: np.full_like(x, capacitance))
    assert fitted[0] == pytest.approx(stage, rel=0.01)
    assert fitted[1] == pytest.approx(current, rel=0.01)
    assert fitted[2] == pytest.approx(knee, rel=0.02)


# SLEW AND ERRORS

def burst(slow_first):
    """Records of outa and outb with two edges of each kind, one of them half as fast
    (1 V/ns from 10 to 90 %)."""
    time = np.linspace(0.0, 400e-9, 400001)
    outa = np.full_like(time, 7.0)
    outb = np.zeros_like(time)
    edges = [("a", True, 10e-9), ("a", False, 110e-9), ("a", True, 210e-9), ("a", False, 310e-9),
             ("b", True, 60e-9), ("b", False, 160e-9), ("b", True, 260e-9), ("b", False, 360e-9)]
    seen = set()
    for side, rising, at in edges:
        first = (side, rising) not in seen
        seen.add((side, rising))
        length = 2e-9 if first == slow_first else 1e-9
        low, high = (7.0, 9.0) if side == "a" else (0.0, 2.0)
        share = np.clip((time - at) / length, 0.0, 1.0)
        target = outa if side == "a" else outb
        span = time >= at
        target[span] = (low + (high - low) * (share if rising else 1 - share))[span]
    record = {"time": time, "v(outa)": outa, "v(outb)": outb}
    return record, [(side, rising, at - 1e-9, at) for side, rising, at in edges]


@pytest.mark.parametrize("slow_first", [True, False])
def test_slews_take_the_slower_edge_of_each_kind(slow_first):
    record, edges = burst(slow_first)
    slews = fit.slews(record, edges, {"a": (7.0, 9.0), "b": (0.0, 2.0)})
    for name in fit.EDGE_NAMES.values():
        assert slews[name] == pytest.approx(1.0, rel=1e-3)


def test_slews_with_an_edge_missing_fail():
    record, edges = burst(True)
    with pytest.raises(MeasureError):
        fit.slews(record, [edge for edge in edges if edge[0] == "a"], {"a": (7.0, 9.0), "b": (0.0, 2.0)})


def test_slew_of_swapped_polarity_fails():
    record, edges = burst(True)
    swapped = [(side, not rising, broken, made) for side, rising, broken, made in edges]
    with pytest.raises(MeasureError):
        fit.slews(record, swapped, {"a": (7.0, 9.0), "b": (0.0, 2.0)})


@pytest.mark.parametrize("order", [0, 1])
def test_errors_take_the_worst_edge_in_both_orders(order):
    transistors = {name: 1.0 for name in fit.EDGE_NAMES.values()}
    names = list(fit.EDGE_NAMES.values())
    model = dict(transistors)
    model[names[order]] = 1.1
    model[names[1 - order]] = 0.8
    each, worst = fit.errors(model, transistors)
    assert worst == pytest.approx(20.0)
    assert each[names[order]] == pytest.approx(10.0)


def test_errors_against_a_dead_edge_fail():
    transistors = {name: 1.0 for name in fit.EDGE_NAMES.values()}
    transistors["outb_fall"] = 0.0
    with pytest.raises(MeasureError):
        fit.errors(dict(transistors, outb_fall=1.0), transistors)


# DECOUPLING AND SCHEDULE

ANALOG_DECOUPLING = """\
xc_v9_v7 v9 v7 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=110
xc_v7_v4 v7 v4 sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=100
xc_v4 vss v4 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 m=1000
xc_v5_v2 v5 v2 sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=50
xc_v2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55
xc_v5 v5 vss vss sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield m=300
xc_vdd vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11
cw_outa outa vss 250f
"""


def test_decoupling_of_the_analog_level():
    constants = fit.decoupling(ANALOG_DECOUPLING, {"mim": 2e-12, "vpp": 0.1e-12, "mos": 0.3e-12})
    assert constants["c_v9_v7"] == pytest.approx(220e-12)
    assert constants["c_v7_v4"] == pytest.approx(200e-12)
    assert constants["c_v4"] == pytest.approx(300e-12)
    assert constants["c_v5"] == pytest.approx(30e-12)
    assert constants["c_out"] == pytest.approx(0.25e-12)


def test_the_analog_level_has_every_decoupling_capacitor():
    constants = fit.decoupling((ROOT / "spice" / "ps_analog.spice").read_text(), {"mim": 2e-12, "vpp": 0.1e-12, "mos": 0.3e-12})
    assert set(constants) == set(fit.CAPACITORS) | {"c_out"}


def test_decoupling_without_capacitors_or_of_an_unknown_cell_fails():
    with pytest.raises(MeasureError):
        fit.decoupling("* nothing here\n", {"mim": 2e-12, "vpp": 0.1e-12, "mos": 0.3e-12})
    unknown = ANALOG_DECOUPLING.replace("sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=100", "sky130_fd_pr__cap_mim_m3_2 W=20 L=20 m=100")
    with pytest.raises(MeasureError):
        fit.decoupling(unknown, {"mim": 2e-12, "vpp": 0.1e-12, "mos": 0.3e-12})


def test_schedule_pulses_and_levels():
    pulses = schedule.commands(100e-9, 1.8, levels=False)
    levels = schedule.commands(100e-9, 1.8, levels=True)
    assert pulses["a_hi_set"][1:3] == [(105e-9, 0.0), (105.2e-9, 1.8)]
    assert pulses["a_hi_set"][3] == (115e-9, 1.8)
    assert levels["a_hi_on"][1:3] == [(105e-9, 0.0), (105.2e-9, 1.8)]
    assert levels["a_hi_on"][3] == (200e-9, 1.8)
    assert levels["a_lo_on"][0] == (0.0, 1.8)
    assert pulses["b_lo_on"][1] == (215e-9, 1.8)


# CORNER

def test_corner_parameters_read(monkeypatch):
    for name, value in {"VDD": "1.8", "V9": "9.0", "D7": "2.0", "D4": "5.0", "V5": "5.0", "V2": "2.0"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert bench.corner() == {"vdd": 1.8, "v9": 9.0, "d7": 2.0, "d4": 5.0, "v5": 5.0, "v2": 2.0}


@pytest.mark.parametrize("value", [None, "2.0.1"])
def test_corner_parameter_missing_or_garbled_fails(monkeypatch, value):
    for name in ("VDD", "V9", "D7", "D4", "V5"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "1.8")
    if value is None:
        monkeypatch.delenv("SIGNOFF_V2", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_V2", value)
    with pytest.raises(bench.SimulationError):
        bench.corner()
