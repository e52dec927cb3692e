import numpy as np
import pytest

from datasheet import figures
from measure import waveform as wf


def step(time, at, high=1.8):
    return np.where(time >= at, high, 0.0)


def wake_record(fire_at=350e-9, edge_at=375e-9):
    time = np.linspace(0, 1e-6, 100001)
    data = {"time": time}
    data["v(en)"] = step(time, 100e-9)
    data["v(gclk)"] = step(time, 102e-9) * (np.floor(time / 2.5e-9) % 2)
    data["v(xana.bias_en)"] = step(time, 112e-9)
    data["v(xana.a_hi_clr)"] = step(time, 317e-9) - step(time, 327e-9)
    data["v(ready)"] = step(time, 332e-9) - step(time, fire_at + 10e-9)
    data["v(fire)"] = step(time, fire_at)
    data["v(outa)"] = 7.0 + np.clip((time - edge_at) / 2e-9 + 0.5, 0, 1) * 2.0
    return data


# WAKE-UP EVENTS

def test_wake_events_known_times():
    events = figures.wake_events(wake_record())
    assert events["en"] == pytest.approx(100e-9, abs=0.02e-9)
    assert events["bias_en"] - events["en"] == pytest.approx(12e-9, abs=0.02e-9)
    assert events["refresh"] - events["en"] == pytest.approx(217e-9, abs=0.02e-9)
    assert events["ready"] - events["en"] == pytest.approx(232e-9, abs=0.02e-9)
    assert events["first edge"] - events["en"] == pytest.approx(275e-9, abs=0.05e-9)


def test_wake_events_follow_fire():
    early = figures.wake_events(wake_record(fire_at=350e-9, edge_at=375e-9))
    late = figures.wake_events(wake_record(fire_at=450e-9, edge_at=475e-9))
    assert late["first edge"] - early["first edge"] == pytest.approx(100e-9, abs=0.05e-9)


def test_wake_without_first_edge_fails():
    data = wake_record()
    data["v(outa)"] = np.full_like(data["time"], 7.0)
    with pytest.raises(wf.MeasureError):
        figures.wake_events(data)


# LOGS AND TABLES

def test_post_figures_reads_names(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("slew_min_vns = 1.5\nworst of stress_thin_v: m.x1 ds\ni_total_ua = 3e-01\n")
    assert figures.post_figures(log) == {"slew_min_vns": 1.5, "i_total_ua": 0.3}


def test_post_figures_missing_or_empty_fails(tmp_path):
    with pytest.raises(figures.DatasheetError):
        figures.post_figures(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(figures.DatasheetError):
        figures.post_figures(tmp_path / "post.log")


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_table_least_and_greatest_in_both_orders(tmp_path, monkeypatch, order):
    monkeypatch.setattr(figures, "load_rows", lambda path: [
        {"name": "slew", "figure": "burst.slew_min_vns", "min": 0.5, "unit": "V/ns"}])
    values = tmp_path / "values.csv"
    numbers = {"tt": "1.5", "ff_hot": "1.2"}
    values.write_text("row,where,value,unit,netlist\n"
                      + "".join(f"slew,{corner},{numbers[corner]},V/ns,schematic\n" for corner in order))
    text = figures.electrical_table("unused", values, "a run")
    line = next(row for row in text.splitlines() if row.startswith("| slew "))
    cells = [cell.strip() for cell in line.split("|")]
    assert cells[4] == "1.5" and cells[7] == "1.2"
    assert cells[8] == "1.2" and cells[9] == "1.5"


def test_table_missing_values_fails(tmp_path):
    with pytest.raises(figures.DatasheetError):
        figures.electrical_table("signoff/plate_swing.toml", tmp_path / "values.csv", "a run")
