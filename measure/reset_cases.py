import numpy as np

from . import reset
from . import sequence
from . import waveform as wf
from .burst import latch_figures
from .report import run, vector

GATE_OFF_V = 1.0         # a PMOS switch whose gate is within this of v9 is taken as off


def longest_span(time, flags, start, stop):
    """Longest stretch of time between start and stop over which flags holds throughout."""
    flags = flags & (time >= start) & (time <= stop)
    longest, begun = 0.0, None
    for index in range(time.size):
        if flags[index] and begun is None:
            begun = time[index]
        elif not flags[index] and begun is not None:
            longest = max(longest, time[index - 1] - begun)
            begun = None
    if begun is not None:
        longest = max(longest, time[-1] - begun)
    return float(longest)


def figures(data):
    return {**reset.figures(data), **case_figures(data)}


def case_figures(data):
    """Where the reset cut the burst, side A's float and A_HI's hold-over after it, and both
    sides' excursions beyond their rails until the burst that the release requests."""
    results = {}
    time = vector(data, "time")
    outa = vector(data, "v(outa)")
    outb = vector(data, "v(outb)")
    v9 = vector(data, "v(v9)")
    v7 = vector(data, "v(v7)")
    v2 = vector(data, "v(v2)")
    reset_pin = vector(data, "v(src_rst)")
    fire = vector(data, "v(src_fire)")

    # RESET PULSE
    # The first release ends the power-up reset with en and fire high and requests the first
    # burst; the second ends the reset under test.
    pulls = wf.edges(time, reset_pin, 0.5 * np.max(reset_pin), False)
    releases = wf.edges(time, reset_pin, 0.5 * np.max(reset_pin), True)
    if pulls.size != 1 or releases.size != 2:
        raise wf.MeasureError(f"expected one reset pulse, found {pulls.size}")
    pulled = float(pulls[0])
    clock = sequence.Clock(time, vector(data, "v(src_clk)"))
    until = sequence.Burst(clock, float(releases[1])).time(0)

    # CUT POINT
    # A fire edge during the first burst requests a second one right after it.
    bursts = [sequence.Burst(clock, float(releases[0]))]
    rises = wf.edges(time, fire, 0.5 * np.max(fire), True)
    if np.any((rises > bursts[0].time(0)) & (rises < bursts[0].end)):
        bursts.append(bursts[0].following())
    started = [number for number, burst in enumerate(bursts) if burst.time(0) <= pulled]
    if not started:
        raise wf.MeasureError("the reset comes before the first break of the burst")
    burst = bursts[started[-1]]
    cut = burst.clock_before(pulled)
    results["reset_burst"] = started[-1] + 1
    results["reset_clock"] = cut
    results["reset_after_clock_ns"] = (pulled - burst.time(cut)) * 1e9

    # SIDE A AFTER THE RESET
    # Both top switches off leaves outa on its bleeder, and A_HI on holds it at 9 V until the refresh.
    a_hi_off = vector(data, "v(xana.gate_a_hi)") > v9 - GATE_OFF_V
    a_lo_off = vector(data, "v(xana.gate_a_lo)") > v9 - GATE_OFF_V
    results["side_a_floating_ns"] = longest_span(time, a_hi_off & a_lo_off, pulled, until) * 1e9
    results["a_hi_on_after_reset_ns"] = longest_span(time, ~a_hi_off, pulled, until) * 1e9

    # EXCURSIONS BEYOND THE RAILS
    low_a, _ = wf.extremes(time, outa - v7, pulled, until)
    _, high_a = wf.extremes(time, outa - v9, pulled, until)
    low_b, _ = wf.extremes(time, outb, pulled, until)
    _, high_b = wf.extremes(time, outb - v2, pulled, until)
    results["reset_outa_above_v9_v"] = max(0.0, high_a)
    results["reset_outa_below_v7_v"] = max(0.0, -low_a)
    results["reset_outb_above_v2_v"] = max(0.0, high_b)
    results["reset_outb_below_ground_v"] = max(0.0, -low_b)
    return results


if __name__ == "__main__":
    raise SystemExit(run("reset.raw", figures, with_stress=True, extra=latch_figures))
