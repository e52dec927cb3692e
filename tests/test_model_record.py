from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import record, schedule, spectrum

CASES = Path(__file__).parent / "cases"
PARAMETERS = {"vdd": 1.8, "v9": 9.0, "d7": 2.0, "d4": 5.0, "v5": 5.0, "v2": 2.0}


# RUN FOLDER

def test_run_constants_read():
    constants, parameters = record.run_constants(CASES / "model_run")
    assert constants["k_b_lo"] == pytest.approx(0.2854)
    assert constants["td_b_lo_make"] == pytest.approx(4.1e-9)
    assert {name: parameters[name] for name in PARAMETERS} == PARAMETERS


def test_run_without_a_corner_parameter_fails():
    with pytest.raises(MeasureError):
        record.run_constants(CASES / "model_run_no_v2")


def test_run_with_a_garbled_constant_fails():
    with pytest.raises(MeasureError):
        record.run_constants(CASES / "model_run_garbled")


def test_missing_run_folder_fails():
    with pytest.raises(OSError):
        record.run_constants(CASES / "no_such_run")


# FRAMES

def times(points):
    return [float(word) for word in schedule.spice(points)[4:-1].split()[0::2]]


def test_frames_repeat_the_burst():
    commands = record.frames(3, 1.8)
    rises = [time for (time, value), (_, before) in zip(commands["a_hi_on"][1:], commands["a_hi_on"])
             if value == 1.8 and before == 0.0]
    assert len(rises) == 6
    first = 2 * record.FRAME_S + record.FIRST_BREAK_S + schedule.CLOCK_S + schedule.EDGE_S
    assert rises[4] == pytest.approx(first, abs=1e-15)
    assert commands["bias_en"][1:3] == [(schedule.EDGE_S, 1.8), (record.FIRST_BREAK_S + (schedule.LENGTH + record.SLEEP_CLOCKS) * schedule.CLOCK_S, 1.8)]


def test_frames_keep_every_edge_over_the_record():
    commands = record.frames(record.FRAMES, 1.8)
    for name, points in commands.items():
        written = times(points)
        assert all(later > earlier for earlier, later in zip(written, written[1:])), name


# RAIL ENERGY

def test_rail_energy_of_known_currents():
    time = np.linspace(0.0, 2 * record.FRAME_S, 2001)
    data = {"time": time}
    for source in record.RAILS.values():
        data[f"i({source})"] = np.zeros_like(time)
    data["i(vv9)"] = np.full_like(time, -1e-3)     # delivered
    data["i(vv7)"] = np.full_like(time, 0.5e-3)    # taken back
    per_frame = record.rail_energy(data, PARAMETERS, 2)
    assert per_frame["v9"] == pytest.approx([9 * 1e-3 * record.FRAME_S] * 2, rel=1e-6)
    assert per_frame["v7"] == pytest.approx([-7 * 0.5e-3 * record.FRAME_S] * 2, rel=1e-6)
    assert per_frame["v2"] == pytest.approx([0.0, 0.0])


def test_rail_energy_without_a_rail_current_fails():
    time = np.linspace(0.0, record.FRAME_S, 101)
    with pytest.raises(MeasureError):
        record.rail_energy({"time": time, "i(vv9)": np.zeros_like(time)}, PARAMETERS, 1)


# SPECTRUM

def tone_burst(cycles=8, amplitude=2.0, frequency=5e6, rest=7.0):
    """Differential output resting at rest with a sine burst on outa."""
    time = np.arange(0.0, 2e-6, 0.01e-9)
    start = 100e-9
    inside = (time >= start) & (time < start + cycles / frequency)
    outa = np.full_like(time, rest)
    outa[inside] += amplitude * np.sin(2 * np.pi * frequency * (time[inside] - start))
    return {"time": time, "v(outa)": outa, "v(outb)": np.zeros_like(time)}


def test_spectrum_of_a_known_tone_burst():
    frequency, decibels = spectrum.spectrum(tone_burst())
    assert frequency[np.argmax(decibels)] == pytest.approx(5e6, abs=0.1e6)
    # A sine of amplitude 2 V over 8 cycles of 5 MHz has 2 V * 1.6 us / 2 at 5 MHz
    assert spectrum.level(frequency, decibels, 5e6) == pytest.approx(20 * np.log10(1.6e-6), abs=0.1)


def test_spectrum_without_outb_fails():
    data = tone_burst()
    del data["v(outb)"]
    with pytest.raises(MeasureError):
        spectrum.spectrum(data)


def test_spectrum_of_a_short_record_fails():
    data = {name: values[:50] for name, values in tone_burst().items()}
    with pytest.raises(MeasureError):
        spectrum.spectrum(data)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_difference_in_both_orders(order):
    frequency = np.arange(5) * 1e6
    reference = np.array([0.0, -10.0, -20.0, -100.0, -5.0])
    offsets = np.zeros(5)
    offsets[order] = -1.0
    offsets[1 - order] = 0.5
    offsets[3] = 30.0           # below the compared band
    at, difference = spectrum.worst_difference((frequency, reference + offsets), (frequency, reference))
    assert difference == pytest.approx(-1.0)
    assert at == frequency[order]


def test_worst_difference_of_unequal_bins_fails():
    with pytest.raises(MeasureError):
        spectrum.worst_difference((np.arange(4.0), np.zeros(4)), (np.arange(5.0), np.zeros(5)))
