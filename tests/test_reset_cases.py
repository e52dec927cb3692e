import numpy as np
import pytest

from measure import reset_cases
from measure import waveform as wf

STEP = 20e-12
FIRST_BREAK = 490.2e-9     # burst clock 0 after the power-up reset ends at 53.5 ns
CLOCK = 5e-9


def pull_at(clock, burst=1):
    return FIRST_BREAK + (clock + 87 * (burst - 1)) * CLOCK + 0.7e-9


def bump(time, at, height, width=10e-9):
    """A flat pulse of the given height from at, for width."""
    return np.where((time >= at) & (time < at + width), height, 0.0)


def record(pull=None, second_request=False, outa_dips=((720e-9, 1.8),), outb_peak=0.4,
           outa_above=0.25, outb_below=0.1, floats=((696e-9, 736e-9),), holds=()):
    pull = pull_at(41) if pull is None else pull
    time = np.arange(0, 2.0e-6, STEP)
    constant = np.ones_like(time)
    phase = np.mod(time - 0.1e-9, CLOCK)
    clock = 1.8 * np.interp(phase, [0, 0.2e-9, 2.5e-9, 2.7e-9, 5e-9], [0, 1, 1, 0, 0])
    reset_pin = np.where((time > 53.5e-9) & ((time < pull) | (time > pull + 20e-9)), 1.8, 0.0)
    fire = np.where(time > 23.5e-9, 1.8, 0.0)
    if second_request:
        fire = np.where((time > 543.5e-9) & (time < 643.5e-9), 0.0, fire)
    outa = 7.0 * constant
    for at, depth in outa_dips:
        outa = outa - bump(time, at, depth)
    outa = outa + bump(time, pull + 100e-9, 2.0 + outa_above)
    # Excursions outside the window from the reset to the next burst, which must not count
    outa = outa - bump(time, pull - 50e-9, 3.0) - bump(time, time[-1] - 50e-9, 3.0)
    outb = bump(time, pull + 5e-9, 2.0 + outb_peak) - bump(time, pull + 200e-9, outb_below)
    outb = outb - bump(time, pull - 50e-9, 1.0)
    floating = np.zeros(time.size, dtype=bool)
    for start, stop in floats:
        floating |= (time > start) & (time < stop)
    a_hi_on = np.zeros(time.size, dtype=bool)
    for start, stop in holds:
        a_hi_on |= (time > start) & (time < stop)
    data = {"time": time, "v(outa)": outa, "v(outb)": outb, "v(v9)": 9 * constant, "v(v7)": 7 * constant,
            "v(v2)": 2 * constant, "v(src_clk)": clock, "v(src_rst)": reset_pin, "v(src_fire)": fire,
            "v(xana.gate_a_hi)": np.where(floating, 9.0, np.where(a_hi_on, 4.0, 9.0)),
            "v(xana.gate_a_lo)": np.where(floating | a_hi_on, 9.0, 4.0)}
    for name in ("i(i_a_hi)", "i(i_a_lo)", "i(i_b_hi)", "i(i_b_lo)"):
        data[name] = 0.0 * constant
    return data


def test_known_excursions_from_the_reset_to_the_next_burst():
    figures = reset_cases.case_figures(record())
    assert figures["reset_outa_below_v7_v"] == pytest.approx(1.8)
    assert figures["reset_outa_above_v9_v"] == pytest.approx(0.25)
    assert figures["reset_outb_above_v2_v"] == pytest.approx(0.4)
    assert figures["reset_outb_below_ground_v"] == pytest.approx(0.1)
    assert figures["side_a_floating_ns"] == pytest.approx(40.0, abs=0.1)
    assert figures["a_hi_on_after_reset_ns"] == 0.0


def test_no_excursion_reads_zero():
    figures = reset_cases.case_figures(record(outa_dips=(), outb_peak=-0.5, outa_above=-0.5, outb_below=0.0))
    for name in ("reset_outa_below_v7_v", "reset_outa_above_v9_v", "reset_outb_above_v2_v",
                 "reset_outb_below_ground_v"):
        assert figures[name] == 0.0


@pytest.mark.parametrize("dips", [((720e-9, 0.5), (760e-9, 1.0)), ((720e-9, 1.0), (760e-9, 0.5))])
def test_largest_excursion_whichever_comes_first(dips):
    assert reset_cases.case_figures(record(outa_dips=dips))["reset_outa_below_v7_v"] == pytest.approx(1.0)


@pytest.mark.parametrize("spans", [((700e-9, 720e-9), (750e-9, 840e-9)), ((700e-9, 790e-9), (820e-9, 840e-9))])
def test_longest_span_whichever_comes_first(spans):
    figures = reset_cases.case_figures(record(floats=spans, holds=spans))
    assert figures["side_a_floating_ns"] == pytest.approx(90.0, abs=0.1)
    figures = reset_cases.case_figures(record(floats=(), holds=spans))
    assert figures["a_hi_on_after_reset_ns"] == pytest.approx(90.0, abs=0.1)


def test_cut_point_from_the_bench_clock():
    figures = reset_cases.case_figures(record())
    assert figures["reset_burst"] == 1
    assert figures["reset_clock"] == 41
    assert figures["reset_after_clock_ns"] == pytest.approx(0.7, abs=0.03)


def test_cut_point_in_a_second_burst():
    data = record(pull=pull_at(61, burst=2), second_request=True, outa_dips=((pull_at(61, 2) + 20e-9, 0.3),))
    figures = reset_cases.case_figures(data)
    assert figures["reset_burst"] == 2
    assert figures["reset_clock"] == 61
    assert figures["reset_after_clock_ns"] == pytest.approx(0.7, abs=0.03)
    # Without the second request the same time lies past the end of the first burst
    figures = reset_cases.case_figures(record(pull=pull_at(61, burst=2), outa_dips=()))
    assert figures["reset_burst"] == 1
    assert figures["reset_clock"] == 87 + 61


@pytest.mark.parametrize("name", ["v(v2)", "v(v9)", "v(src_fire)", "v(src_clk)", "v(xana.gate_a_lo)"])
def test_missing_vector_fails(name):
    data = record()
    del data[name]
    with pytest.raises(wf.MeasureError):
        reset_cases.case_figures(data)


def test_needs_one_reset_pulse_inside_a_burst():
    data = record()
    data["v(src_rst)"] = np.where(data["time"] > 53.5e-9, 1.8, 0.0)
    with pytest.raises(wf.MeasureError):
        reset_cases.case_figures(data)
    with pytest.raises(wf.MeasureError):
        reset_cases.case_figures(record(pull=300e-9, outa_dips=()))
