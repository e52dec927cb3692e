from . import waveform as wf
from .report import run, vector

WINDOW_S = 1e-6
RAILS = ("vdd", "v9", "v7", "v4", "v5", "v2")


def figures(data):
    time = vector(data, "time")
    start = time[-1] - WINDOW_S
    if start <= time[0]:
        raise wf.MeasureError("the record is shorter than the sleep window")
    results = {}
    for name in RAILS:
        results[f"i_{name}_ua"] = abs(wf.mean_over(time, vector(data, f"i(v{name})"), start, time[-1])) * 1e6
    results = {"i_total_ua": sum(results.values()), **results}
    return results


if __name__ == "__main__":
    raise SystemExit(run("sleep.raw", figures, with_stress=True))
