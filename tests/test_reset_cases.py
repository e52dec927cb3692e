import numpy as np
import pytest

from measure import reset_cases
from measure import waveform as wf

STEP = 20e-12
PULL = 1000e-9
RELEASE = 1020e-9


def record(outa_high_until=1150e-9, float_from=1200e-9, float_to=1240e-9, outb_peak=2.5):
    time = np.arange(0, 2.0e-6, STEP)
    constant = np.ones_like(time)
    phase = np.mod(time - 0.1e-9, 5e-9)
    clock = 1.8 * np.interp(phase, [0, 0.2e-9, 2.5e-9, 2.7e-9, 5e-9], [0, 1, 1, 0, 0])
    reset_pin = np.where((time > 53.5e-9) & ((time < PULL) | (time > RELEASE)), 1.8, 0.0)
    outa = np.where((time > 900e-9) & (time < outa_high_until), 9.0, 7.0)
    outb = np.where((time > 1300e-9) & (time < 1310e-9), outb_peak, 0.0)
    floating = (time > float_from) & (time < float_to)
    data = {"time": time, "v(outa)": outa, "v(outb)": outb, "v(v9)": 9 * constant, "v(v7)": 7 * constant,
            "v(v2)": 2 * constant, "v(src_clk)": clock, "v(src_rst)": reset_pin,
            "v(xana.gate_a_hi)": np.where(floating, 9.0, np.where(outa > 8, 4.0, 9.0)),
            "v(xana.gate_a_lo)": np.where(floating, 9.0, np.where(outa > 8, 9.0, 4.0))}
    for name in ("i(i_a_hi)", "i(i_a_lo)", "i(i_b_hi)", "i(i_b_lo)"):
        data[name] = 0.0 * constant
    return data


def test_reset_case_figures_on_known_waveform():
    figures = reset_cases.case_figures(record())
    assert figures["a_hi_on_after_reset_ns"] == pytest.approx(150.0, abs=0.1)
    assert figures["side_a_floating_ns"] == pytest.approx(40.0, abs=0.1)
    assert figures["outb_above_v2_v"] == pytest.approx(0.5)
    assert figures["outa_below_v7_v"] == 0.0


def test_reset_case_takes_the_longest_floating_span_and_a_low_outa():
    figures = reset_cases.case_figures(record(outa_high_until=900e-9, float_from=1100e-9, float_to=1190e-9, outb_peak=1.0))
    assert figures["a_hi_on_after_reset_ns"] == 0.0
    assert figures["side_a_floating_ns"] == pytest.approx(90.0, abs=0.1)
    assert figures["outb_above_v2_v"] == 0.0


def test_reset_case_needs_its_vectors_and_one_pulse():
    data = record()
    del data["v(v2)"]
    with pytest.raises(wf.MeasureError):
        reset_cases.case_figures(data)
    data = record()
    data["v(src_rst)"] = np.where(data["time"] > 53.5e-9, 1.8, 0.0)
    with pytest.raises(wf.MeasureError):
        reset_cases.case_figures(data)
