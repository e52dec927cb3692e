import numpy as np

from . import waveform as wf
from .report import run, vector

LEVEL_TOLERANCE_V = 0.1  # a wake edge counts once its plateau is this close to the rail
PLATEAU_AFTER_S = 90e-9


def figures(data):
    time = vector(data, "time")
    outa = vector(data, "v(outa)")
    outb = vector(data, "v(outb)")
    v9 = vector(data, "v(v9)")
    v7 = vector(data, "v(v7)")
    v4 = vector(data, "v(v4)")
    en = vector(data, "v(en)")
    enable = wf.crossing(time, en, 0.5 * np.max(en), True)

    # RAMP
    span = wf.window(time, time[0], enable)
    overlap_a = wf.overlap_peak(vector(data, "i(i_a_hi)")[span], vector(data, "i(i_a_lo)")[span])
    overlap_b = wf.overlap_peak(vector(data, "i(i_b_hi)")[span], vector(data, "i(i_b_lo)")[span])
    track = float(np.max(np.abs(outa[span] - v7[span])))

    # WAKE
    # A first edge whose plateau is wrong is no wake, and leaves the figure unmeasured.
    middle = 0.5 * (wf.value_at(time, v7, enable) + wf.value_at(time, v9, enable))
    edge = wf.crossing(time, outa, middle, True, enable, time[-1])
    plateau = edge + PLATEAU_AFTER_S
    if plateau > time[-1]:
        raise wf.MeasureError("the record ends before the first plateau after en")
    error_a = abs(wf.value_at(time, outa, plateau) - wf.value_at(time, v9, plateau))
    error_b = abs(wf.value_at(time, outb, plateau))
    if max(error_a, error_b) > LEVEL_TOLERANCE_V:
        raise wf.MeasureError(f"first edge after en has a wrong plateau: outa {error_a:.3g} V, outb {error_b:.3g} V off")
    wake = edge - enable

    return {
        "overlap_a_ua": overlap_a * 1e6,
        "overlap_b_ua": overlap_b * 1e6,
        "track_a_v": track,
        "wake_ns": wake * 1e9,
        "gate_a_hi_off_v": abs(wf.value_at(time, v9, enable) - wf.value_at(time, vector(data, "v(xana.gate_a_hi)"), enable)),
        "gate_a_lo_on_v": abs(wf.value_at(time, vector(data, "v(xana.gate_a_lo)"), enable) - wf.value_at(time, v4, enable)),
    }


if __name__ == "__main__":
    raise SystemExit(run("ramp.raw", figures))
