import numpy as np

from . import waveform as wf
from .report import run, vector

WINDOW_S = 1e-6
RAILS = ("vdd", "v9", "v7", "v4", "v5", "v2")
COULOMB_PER_VOLT = 1e-12  # charge integrators of benches/sleep_charge.spice


def mean_current(data, time, current, charge, start):
    """Magnitude of the mean current from start to the end, from the integrated charge where
    the bench keeps it, else from the current's samples."""
    if charge in data:
        drawn = wf.value_at(time, data[charge], time[-1]) - wf.value_at(time, data[charge], start)
        return abs(drawn) * COULOMB_PER_VOLT / (time[-1] - start)
    return abs(wf.mean_over(time, vector(data, current), start, time[-1]))


def window_start(data, time):
    """Start of the sleep window: where v(window) rises, if the bench marks it, else WINDOW_S
    before the end."""
    if "v(window)" in data:
        marker = data["v(window)"]
        start = wf.crossing(time, marker, 0.5 * np.max(marker), True)
    else:
        start = time[-1] - WINDOW_S
    if start <= time[0]:
        raise wf.MeasureError("the record is shorter than the sleep window")
    return start


def figures(data):
    time = vector(data, "time")
    start = window_start(data, time)
    span = wf.window(time, start, time[-1])
    # LOGIC STATE
    # The wake latch stays clear, and B_LO's command high, so that B_LO holds outb.
    if "v(wake)" in data and np.any(data["v(wake)"][span] > 0.5 * vector(data, "v(vdd)")[span]):
        raise wf.MeasureError("the wake latch is set in the sleep window")
    if "v(seq_b_lo_on)" in data and np.any(data["v(seq_b_lo_on)"][span] < 0.5 * vector(data, "v(vdd)")[span]):
        raise wf.MeasureError("B_LO's command is low in the sleep window")
    results = {}
    for name in RAILS:
        results[f"i_{name}_ua"] = mean_current(data, time, f"i(v{name})", f"v(q_{name})", start) * 1e6
    results = {"i_total_ua": sum(results.values()), **results}
    if "i(vseq)" in data:
        results["i_logic_ua"] = mean_current(data, time, "i(vseq)", "v(q_seq)", start) * 1e6
    return results


if __name__ == "__main__":
    raise SystemExit(run("sleep.raw", figures))
