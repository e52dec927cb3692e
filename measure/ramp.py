import numpy as np

from . import sequence
from . import waveform as wf
from .burst import CROSSING_WINDOW_S
from .report import run, vector

LEVEL_TOLERANCE_V = 0.1  # each side this close to its rail from en to the first edge, and on the first plateau
PLATEAU_AFTER_S = 90e-9
CLOCK_BEFORE_EN_S = 50e-9  # the clock restarts this long before en at least


def figures(data):
    time = vector(data, "time")
    outa = vector(data, "v(outa)")
    outb = vector(data, "v(outb)")
    v9 = vector(data, "v(v9)")
    v7 = vector(data, "v(v7)")
    v4 = vector(data, "v(v4)")
    en = vector(data, "v(en)")
    enable = wf.crossing(time, en, 0.5 * np.max(en), True)

    # The clock stops during the ramp, so the burst's timing comes from its edges after the restart.
    running = wf.window(time, enable - CLOCK_BEFORE_EN_S, time[-1])
    clock = sequence.Clock(time[running], vector(data, "v(src_clk)")[running])
    burst = sequence.Burst(clock, enable)
    first_break = burst.time(0)

    # RAMP AND WAKE REFRESH
    span = wf.window(time, time[0], first_break)
    overlap_a = wf.overlap_peak(vector(data, "i(i_a_hi)")[span], vector(data, "i(i_a_lo)")[span])
    overlap_b = wf.overlap_peak(vector(data, "i(i_b_hi)")[span], vector(data, "i(i_b_lo)")[span])
    track = float(np.max(np.abs(outa[span] - v7[span])))

    # WAKE
    # Both sides hold their rest rails from en to the first break, and the first edge is
    # side A rising to a correct plateau inside its window; anything else leaves it unmeasured.
    rest_a = max(np.abs(wf.extremes(time, outa - v7, enable, first_break)))
    rest_b = max(np.abs(wf.extremes(time, outb, enable, first_break)))
    if max(rest_a, rest_b) > LEVEL_TOLERANCE_V:
        raise wf.MeasureError(f"a side leaves its rest rail before the first edge: outa {rest_a:.3g} V, outb {rest_b:.3g} V off")
    middle = 0.5 * (wf.value_at(time, v7, enable) + wf.value_at(time, v9, enable))
    make = burst.time(1)
    edge = wf.crossing(time, outa, middle, True, enable, time[-1])
    if not make <= edge <= make + CROSSING_WINDOW_S:
        raise wf.MeasureError(f"first edge at {edge:.6g} s, expected within {CROSSING_WINDOW_S * 1e9:.0f} ns after {make:.6g} s")
    plateau = edge + PLATEAU_AFTER_S
    if plateau > time[-1]:
        raise wf.MeasureError("the record ends before the first plateau after en")
    error_a = abs(wf.value_at(time, outa, plateau) - wf.value_at(time, v9, plateau))
    error_b = abs(wf.value_at(time, outb, plateau))
    if max(error_a, error_b) > LEVEL_TOLERANCE_V:
        raise wf.MeasureError(f"first edge after en has a wrong plateau: outa {error_a:.3g} V, outb {error_b:.3g} V off")

    return {
        "overlap_a_ua": overlap_a * 1e6,
        "overlap_b_ua": overlap_b * 1e6,
        "track_a_v": track,
        "wake_ns": (edge - enable) * 1e9,
        "gate_a_hi_off_v": abs(wf.value_at(time, v9, enable) - wf.value_at(time, vector(data, "v(xana.gate_a_hi)"), enable)),
        "gate_a_lo_on_v": abs(wf.value_at(time, vector(data, "v(xana.gate_a_lo)"), enable) - wf.value_at(time, v4, enable)),
    }


if __name__ == "__main__":
    raise SystemExit(run("ramp.raw", figures, with_stress=True))
