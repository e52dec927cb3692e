import numpy as np
import pytest

from measure import ls_top_ramp
from measure import waveform as wf

RAMP_S = 10e-6


def latch(flip_at_v, sign):
    """A floating swing ramping to 5 V, with a latch that follows at 20 % of the swing
    in the direction given by sign and snaps to the whole swing at flip_at_v."""
    time = np.linspace(0, 11e-6, 5501)
    swing = 5.0 * np.clip(time / RAMP_S, 0, 1)
    differential = np.where(swing < flip_at_v, 0.2 * swing, sign * swing)
    return time, swing, differential


def test_margin_is_the_differential_where_the_latch_decides():
    margin, swing = ls_top_ramp.decision(*latch(1.0, 1))
    assert swing == pytest.approx(1.0, abs=0.01)
    assert margin == pytest.approx(0.2, abs=0.003)


def test_latch_against_its_preset_gives_a_negative_margin():
    margin, _ = ls_top_ramp.decision(*latch(1.0, -1))
    assert margin == pytest.approx(-5.0, abs=0.01)


def test_latch_that_never_regenerates_fails():
    time = np.linspace(0, 11e-6, 5501)
    swing = 5.0 * np.clip(time / RAMP_S, 0, 1)
    with pytest.raises(wf.MeasureError):
        ls_top_ramp.decision(time, swing, 0.2 * swing)
