from pathlib import Path

import numpy as np
import pytest

from measure import sequence, sequencing
from measure import waveform as wf
from sequencing import table

CASES = Path(__file__).parent / "cases"
PERIOD = 5e-9
VOLTS = {"vdd": 1.8, "v9": 9.0, "v7": 7.0, "v4": 4.0, "v5": 5.0, "v2": 2.0}
CURRENTS = ("i(i_a_hi)", "i(i_a_lo)", "i(i_b_hi)", "i(i_b_lo)", "i_pw_a_hi", "i_pw_a_lo", "i_dnw_a_hi",
            "i_dnw_a_lo", "i(i_a_lo_bs)", "i(i_a_lo_bd)", "i(i_a_hi_bs)", "i(i_a_hi_bd)")


def window(time, start, width, value):
    return np.where((time >= start) & (time < start + width), value, 0.0)


# POWER-UP
# The rails ramp up to 500 ns, the clock runs from 600 ns (edges at 600.2 ns + 5 ns k) and en
# rises at 703.5 ns, so the first break is 87 clocks after 705.2 ns.

EN_RISE = 703.5e-9
MAKE = 705.2e-9 + sequence.FIRST_BREAK * PERIOD
EDGE = MAKE + 4e-9


def power_up(plateau=9.0):
    time = np.arange(0, 1.3e-6, 0.25e-9)
    share = np.clip(time / 500e-9, 0, 1)
    data = {"time": time, "v(en)": np.where(time > EN_RISE, 1.8, 0.0)}
    for name, volts in VOLTS.items():
        data[f"v({name})"] = volts * share
    phase = np.mod(time - 0.1e-9, PERIOD)
    clock = 1.8 * np.interp(phase, [0, 0.2e-9, 2.5e-9, 2.7e-9, PERIOD], [0, 1, 1, 0, 0])
    data["v(src_clk)"] = np.where(time > 600e-9, clock, 0.0)
    v7 = data["v(v7)"]
    data["v(outa)"] = np.where(time < EDGE, v7, np.interp(time, [EDGE, EDGE + 2e-9], [7.0, plateau]))
    data["v(outb)"] = 0 * time
    data["v(xana.gate_a_hi)"] = data["v(v9)"]
    data["v(xana.gate_a_lo)"] = data["v(v4)"]
    for name in CURRENTS:
        data[name] = 0 * time
    # 4 uA through both switches of side A for 50 ns, A_LO's source junction 2 uA forward
    data["i(i_a_hi)"] = window(time, 200e-9, 50e-9, 4e-6)
    data["i(i_a_lo)"] = window(time, 200e-9, 50e-9, 4e-6)
    data["i(i_a_lo_bs)"] = window(time, 300e-9, 20e-9, 2e-6)
    return data


def test_power_up_on_known_waveform():
    values, notes, (start, stop) = sequencing.figures(power_up())
    assert values["first_burst"] == 1.0 and not notes
    assert values["wake_ns"] == pytest.approx((EDGE + 1e-9 - EN_RISE) * 1e9, abs=0.3)
    assert values["crowbar_a_ua"] == pytest.approx(4.0, rel=1e-3)
    assert values["crowbar_b_ua"] == 0.0
    assert values["a_lo_nwell_forward_ua"] == pytest.approx(2.0)
    assert values["pw_dnw_forward_ua"] == 0.0
    assert (values["latch_a_hi_made"], values["latch_a_lo_made"]) == (0.0, 1.0)
    assert (start, stop) == (0.0, pytest.approx(495e-9 + 50e-9, abs=0.3e-9))   # rails at 99 % at 495 ns


def test_power_up_with_a_wrong_plateau_is_a_wrong_burst():
    values, notes, _ = sequencing.figures(power_up(plateau=8.5))
    assert values["first_burst"] == 0.0
    assert "plateau" in notes["first burst"]


# POWER-DOWN
# Every rail is up from the start; v9 falls first from 1 us.

def power_down(**currents):
    time = np.arange(0, 3e-6, 0.25e-9)
    data = {"time": time, "v(en)": 0 * time, "v(src_clk)": 0 * time, "v(outa)": 7.0 + 0 * time, "v(outb)": 0 * time}
    for name, volts in VOLTS.items():
        start = 1e-6 if name == "v9" else 2e-6
        data[f"v({name})"] = volts * np.clip(1 - (time - start) / 0.5e-6, 0, 1)
    data["v(xana.gate_a_hi)"] = data["v(v9)"]
    data["v(xana.gate_a_lo)"] = np.where(time < 0.5e-6, data["v(v9)"], data["v(v4)"])
    for name in CURRENTS:
        data[name] = currents.get(name, 0 * time)
    return data


def test_power_down_reads_the_latches_where_the_first_rail_falls():
    time = np.arange(0, 3e-6, 0.25e-9)
    values, _, (start, stop) = sequencing.figures(power_down(**{"i_pw_a_hi": window(time, 1.2e-6, 100e-9, 3e-6)}))
    assert "first_burst" not in values
    assert (values["latch_a_hi_made"], values["latch_a_lo_made"]) == (0.0, 1.0)
    assert values["pw_dnw_forward_ua"] == pytest.approx(3.0)
    assert values["pw_dnw_bias_v"] == pytest.approx(4.0 - 0.0, abs=0.01)   # v9 down, v4 still up
    fall = 1e-6 + 0.05 * 0.5e-6                                            # v9 at 95 % of its value
    assert start == pytest.approx(fall - 100e-9, abs=0.5e-9) and stop == time[-1]


def test_power_down_leaves_out_what_comes_before_the_fall():
    time = np.arange(0, 3e-6, 0.25e-9)
    values, _, _ = sequencing.figures(power_down(**{"i(i_a_hi)": window(time, 10e-9, 50e-9, 80e-3),
                                                   "i(i_a_lo)": window(time, 10e-9, 50e-9, 80e-3)}))
    assert values["crowbar_a_ua"] == 0.0


@pytest.mark.parametrize("swap", [False, True])
def test_worst_junction_and_crowbar_in_both_orders(swap):
    time = np.arange(0, 3e-6, 0.25e-9)
    small, large = window(time, 1.1e-6, 100e-9, 2e-6), window(time, 2.1e-6, 100e-9, 5e-6)
    first, second = (large, small) if swap else (small, large)
    through = window(time, 1.5e-6, 100e-9, -3e-6) + window(time, 2.5e-6, 100e-9, 7e-6)
    if swap:
        through = window(time, 1.5e-6, 100e-9, 7e-6) + window(time, 2.5e-6, 100e-9, -3e-6)
    values, _, _ = sequencing.figures(power_down(**{
        "i_pw_a_hi": first, "i_pw_a_lo": second, "i(i_a_lo_bs)": second, "i(i_a_lo_bd)": first,
        "i(i_b_hi)": through, "i(i_b_lo)": through}))
    assert values["pw_dnw_forward_ua"] == pytest.approx(5.0)
    assert values["a_lo_nwell_forward_ua"] == pytest.approx(5.0)
    assert values["crowbar_b_ua"] == pytest.approx(7.0, rel=1e-3)


def test_edge_charge_through_the_other_switch_is_no_crowbar():
    time = np.arange(0, 3e-6, 0.25e-9)
    # Both currents flow into the output: an edge, not a path between the rails.
    values, _, _ = sequencing.figures(power_down(**{"i(i_a_hi)": window(time, 1.5e-6, 1e-9, 40e-6),
                                                   "i(i_a_lo)": window(time, 1.5e-6, 1e-9, -600e-6)}))
    assert values["overlap_a_ua"] == pytest.approx(40.0)
    assert values["crowbar_a_ua"] == 0.0
    # A 1 ns spike in the series direction counts a tenth over the 10 ns average.
    values, _, _ = sequencing.figures(power_down(**{"i(i_b_hi)": window(time, 1.5e-6, 1e-9, 12e-6),
                                                   "i(i_b_lo)": window(time, 1.5e-6, 1e-9, 4e-3)}))
    assert values["crowbar_b_ua"] == pytest.approx(1.2, rel=0.05)


# MISSING AND GARBLED INPUTS

def test_missing_vector_fails():
    data = power_down()
    del data["i_dnw_a_lo"]
    with pytest.raises(wf.MeasureError):
        sequencing.figures(data)


def test_rails_that_neither_rise_nor_fall_fail():
    data = power_down()
    data["v(v2)"] = 2.0 + 0 * data["time"]
    with pytest.raises(wf.MeasureError):
        sequencing.figures(data)


def test_post_script_fails_on_a_garbled_or_missing_record(tmp_path, capsys):
    assert sequencing.main(tmp_path) == 1
    (tmp_path / "sequencing.raw").write_text((CASES / "ramp_garbled.txt").read_text())
    assert sequencing.main(tmp_path) == 1
    assert "error" in capsys.readouterr().err


# RUN TABLE

def run_values(**changes):
    values = {"stress_hv_gate_v": 5.0, "stress_hv_drain_v": 9.0, "stress_thin_v": 1.9, "mim_v": 3.0, "vpp_v": 5.0,
              "crowbar_a_ua": 1.0, "crowbar_b_ua": 0.1, "pw_dnw_forward_ua": 0.0, "dnw_sub_forward_ua": 0.0,
              "a_lo_nwell_forward_ua": 0.0, "a_hi_nwell_forward_ua": 0.0, "first_burst": 1.0,
              "latch_a_hi_made": 0.0, "latch_a_lo_made": 1.0, "wake_ns": 445.0}
    values.update(changes)
    return values


def test_table_fails_a_run_without_figures_and_each_exceeded_limit(tmp_path):
    assert "run failed" in table.row(3, "tt", tmp_path / "o3.tt")
    values = run_values(stress_hv_gate_v=9.0, crowbar_a_ua=12.0, a_lo_nwell_forward_ua=3.0)
    failed = table.judge(3, values, {"stress_hv_gate_v": "xls_a_hi.x11 gs"})
    assert failed == ["5 V gate 9.00 V (xls_a_hi.x11 gs)", "crowbar side A 12 uA", "A_LO to n-well 3 uA"]
    values["first_burst"] = 0.0
    assert "first burst wrong" in table.judge(3, values, {})
    assert "first burst wrong" not in table.judge(14, values, {})
    assert "first burst wrong" not in table.judge(18, values, {})


@pytest.mark.parametrize("figure, limit, label", [("mim_v", 5.0, "MIM"), ("vpp_v", 5.5, "VPP")])
def test_table_fails_a_capacitor_beyond_its_rating(figure, limit, label):
    assert table.judge(0, run_values(**{figure: limit}), {}) == []
    failed = table.judge(0, run_values(**{figure: limit + 0.01}), {figure: "xana.xc_v5_v2"})
    assert failed == [f"{label} {limit + 0.01:.3f} V (xana.xc_v5_v2)"]


def write_run(folder, values, places):
    log = folder / "spec" / "sequencing" / "ff_cold" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = {value:.6g}\n" for name, value in values.items())
                   + "".join(f"worst of {name}: {place}\n" for name, place in places.items()))


def test_table_names_the_device_and_the_capacitor(tmp_path):
    folder = tmp_path / "o18.ff_cold"
    values = run_values(mim_v=5.25, vpp_v=5.25)
    del values["first_burst"], values["wake_ns"]
    write_run(folder, values, {
        "stress_hv_gate_v": "m.xana.xls_a_hi.x28.msky130_fd_pr__nfet_g5v0d10v5 gs",
        "mim_v": "c.xana.xc_v5_v2.c1", "vpp_v": "c.xana.xc_v5.cli"})
    values, places, notes = table.read_run(folder)
    assert places == {"stress_hv_gate_v": "xana.xls_a_hi.x28 gs", "mim_v": "xana.xc_v5_v2", "vpp_v": "xana.xc_v5"}
    assert not notes
    cells = [cell.strip() for cell in table.row(18, "ff_cold", folder).split("|")[1:-1]]
    assert cells[1] == "falling asleep, v2 first"
    assert cells[7:9] == ["5.250 (xana.xc_v5_v2)", "5.250 (xana.xc_v5)"]
    assert cells[14] == ""
    assert cells[-1] == "fail: MIM 5.250 V (xana.xc_v5_v2)"


def test_table_rows_have_as_many_cells_as_the_header(tmp_path):
    folder = tmp_path / "o0.ff_cold"
    write_run(folder, run_values(), {"mim_v": "c.xana.xc_v9_v7.c1", "vpp_v": "c.xana.xc_v4.cli"})
    (tmp_path / "o1.ff_cold").mkdir()
    assert table.main(tmp_path, tmp_path / "runs.md") == 0
    lines = (tmp_path / "runs.md").read_text().splitlines()
    header = lines[lines.index(next(line for line in lines if line.startswith("| Order")))]
    widths = {line.count("|") for line in lines if line.startswith("|")}
    assert widths == {header.count("|")}
    assert lines[0].startswith("Generated by sequencing/table.py")


# SEQUENCER AT TRANSISTOR LEVEL

def gates_record(pulse_at=None):
    time = np.arange(0, 400e-9, 0.1e-9)
    vdd = 1.8 * np.clip((time - 10e-9) / 100e-9, 0, 1)
    data = {"time": time, "v(vdd)": vdd, "v(v9)": 9.0 + 0 * time, "v(v4)": 4.0 + 0 * time,
            "v(wake)": vdd, "v(gclk)": 0 * time, "v(xana.gate_a_hi)": 9.0 + 0 * time, "v(xana.gate_a_lo)": 4.0 + 0 * time}
    for name in sequencing.COMMANDS + ("b_lo_on", "bias_en"):
        data[f"v(seq_{name})"] = 0 * time
    if pulse_at is not None:
        data["v(seq_a_hi_set)"] = window(time, pulse_at, 10e-9, 1.8)
    for name in ("i(i_a_hi)", "i(i_a_lo)", "i(i_b_hi)", "i(i_b_lo)"):
        data[name] = 0 * time
    return data


def test_gates_count_commands_only_once_vdd_is_valid():
    values, _, _ = sequencing.gates_figures(gates_record())
    assert values["commands"] == 0.0 and values["wake_end"] == 1.0
    values, _, _ = sequencing.gates_figures(gates_record(pulse_at=200e-9))
    assert values["a_hi_set_pulses"] == 1.0 and values["commands"] == 1.0
    # a command already high when vdd becomes valid counts too
    values, _, _ = sequencing.gates_figures(gates_record(pulse_at=95e-9))
    assert values["a_hi_set_pulses"] == 1.0


# JUNCTION BOUNDARY

def boundary_record(rail="v4", knee=0.2):
    """v4 or v7 stepped 25 mV a microsecond above v9 from 3 us, with a junction that conducts
    1 uA at the knee and grows tenfold every 60 mV."""
    time = np.arange(0, 23.01e-6, 10e-9)
    steps = np.clip(np.floor((time - 2e-6) / 1e-6), 0, 20)
    bias = 0.025 * steps
    data = {"time": time, "v(v9)": 9.45 + 0 * time, "v(v7)": 7.35 + 0 * time, "v(v4)": 4.2 + 0 * time,
            "i(vsense_v4)": 5e-9 + 0 * time, "i(vsense_v7)": 5e-9 + 0 * time}
    data[f"v({rail})"] = 9.45 + bias
    forward = 1e-6 * 10 ** ((bias - knee) / 0.06)
    for name in ("i_pw_a_hi", "i_pw_a_lo", "i(i_a_lo_bs)", "i(i_a_lo_bd)", "i(i_a_hi_bd)"):
        data[name] = 0 * time
    if rail == "v4":
        data["i_pw_a_hi"], data["i_pw_a_lo"] = 0.5 * forward, 0.5 * forward
    else:
        data["i(i_a_lo_bs)"] = forward
    data[f"i(vsense_{rail})"] = data[f"i(vsense_{rail})"] + forward
    return data


@pytest.mark.parametrize("rail, group", [("v4", "pw_dnw"), ("v7", "a_lo_nwell")])
def test_boundary_is_where_the_forward_current_reaches_one_microampere(rail, group):
    values, notes = sequencing.boundary_figures(boundary_record(rail))
    assert values["moved_rail"] == float(rail[1:])
    assert values["largest_bias_v"] == pytest.approx(0.5)
    for name in ("rail", group):
        assert values[f"{name}_boundary_v"] == pytest.approx(0.2, abs=1e-3)
        assert values[f"{name}_at_rated_ua"] == pytest.approx(10 ** (0.1 / 0.06), rel=0.3)
    assert "rail" not in notes


def test_boundary_beyond_the_steps_is_a_note_not_a_figure():
    values, notes = sequencing.boundary_figures(boundary_record(knee=0.8))
    assert "rail_boundary_v" not in values and "pw_dnw_boundary_v" not in values
    assert "0.500 V" in notes["rail"]
    assert values["rail_largest_ua"] < 1.0


def test_boundary_record_without_a_moved_rail_or_cut_short_fails():
    data = boundary_record()
    data["v(v4)"] = 4.2 + 0 * data["time"]
    with pytest.raises(wf.MeasureError):
        sequencing.boundary_figures(data)
    data = boundary_record()
    short = data["time"] < 10e-6
    with pytest.raises(wf.MeasureError):
        sequencing.boundary_figures({name: value[short] for name, value in data.items()})
