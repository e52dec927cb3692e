import numpy as np

from . import sequence
from . import waveform as wf
from .burst import SETTLE_S, edge_timing, latch_figures, overlap_figures, side_levels, timing_figures
from .report import run, vector


def figures(data):
    time = vector(data, "time")
    outa = vector(data, "v(outa)")
    outb = vector(data, "v(outb)")
    v9 = vector(data, "v(v9)")
    v7 = vector(data, "v(v7)")
    reset = vector(data, "v(src_rst)")
    clock = sequence.Clock(time, vector(data, "v(src_clk)"))

    # RESET AND RELEASE
    # The first release wakes the macro into sleep; the second ends the reset in the burst.
    releases = wf.edges(time, reset, 0.5 * np.max(reset), True)
    pulls = wf.edges(time, reset, 0.5 * np.max(reset), False)
    if releases.size != 2 or pulls.size != 1:
        raise wf.MeasureError(f"expected one reset pulse after the first release, found {pulls.size}")

    # The release counts fire, still high, as a request, so a whole burst follows.
    burst = sequence.Burst(clock, releases[1])
    if burst.end + SETTLE_S >= time[-1]:
        raise wf.MeasureError("the record ends before the burst after the reset")
    rest_a = max(np.abs(wf.extremes(time, outa - v7, burst.end + SETTLE_S, time[-1])))
    rest_b = max(np.abs(wf.extremes(time, outb, burst.end + SETTLE_S, time[-1])))

    # BURST AFTER THE RELEASE
    # The wake refresh may still move outa after the release, so the burst's crossings are
    # counted from its first break.
    _, delays = edge_timing(time, {"a": outa, "b": outb}, side_levels(data), burst.edges(), burst.time(0))

    return {
        "outb_below_ground_v": max(0.0, -float(np.min(outb))),
        "outa_above_v9_v": max(0.0, float(np.max(outa - v9))),
        "rest_error_v": max(rest_a, rest_b),
        **overlap_figures(data),
        **timing_figures(delays),
    }


if __name__ == "__main__":
    raise SystemExit(run("reset.raw", figures, with_stress=True, extra=latch_figures))
