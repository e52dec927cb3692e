import numpy as np

from . import waveform as wf
from .report import run, vector

GRID_S = 10e-9
RAMP_DONE = 0.99  # the ramp ends where the floating swing reaches this fraction of its final value


def decision(time, swing, differential):
    """Preset margin of one latch through the rail ramp.

    differential is the latch's differential in the preset's direction. The latch
    decides where it starts to regenerate, the first point of the ramp at which its
    differential grows faster than the floating swing. The margin is the smallest
    differential from there to the end of the record, so it is negative when the latch
    resolves against its preset. Returns (margin in V, swing at the decision in V).
    """
    grid = np.arange(time[0], time[-1], GRID_S)
    swing = np.interp(grid, time, swing)
    differential = np.interp(grid, time, differential)
    done = np.nonzero(swing >= RAMP_DONE * swing[-1])[0]
    if done.size == 0 or swing[-1] <= 0:
        raise wf.MeasureError("the floating swing never rises")
    ramp = slice(0, done[0])
    rise = np.gradient(swing[ramp])
    growth = np.gradient(differential[ramp])
    rising = rise > 0.1 * np.max(rise)
    regenerating = np.nonzero(rising & (np.abs(growth) > rise))[0]
    if regenerating.size == 0:
        raise wf.MeasureError("the latch never regenerates during the ramp")
    start = regenerating[0]
    return float(np.min(differential[start:])), float(swing[start])


def figures(data):
    time = vector(data, "time")
    swing = vector(data, "v(vhi)") - vector(data, "v(vlo)")
    margin_hi, swing_hi = decision(time, swing, vector(data, "v(x_hi.qb)") - vector(data, "v(x_hi.q)"))
    margin_lo, swing_lo = decision(time, swing, vector(data, "v(x_lo.q)") - vector(data, "v(x_lo.qb)"))
    return {
        "preset_margin_hi_mv": margin_hi * 1e3,
        "preset_margin_lo_mv": margin_lo * 1e3,
        "decision_swing_hi_v": swing_hi,
        "decision_swing_lo_v": swing_lo,
    }


if __name__ == "__main__":
    raise SystemExit(run("ls_top_ramp.raw", figures))
