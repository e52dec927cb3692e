import numpy as np

from . import waveform as wf
from .report import run, vector

FRAME_S = 106.4e-6     # one burst per frame
SAMPLE_BEFORE_S = 5e-9  # levels are read this long before a transition starts
SLEEP_WINDOW_S = 0.2e-6  # sleep power is read just before en rises
RAILS = ("v9", "v7", "v4", "v5", "v2", "vdd")


def burst_timing(time, command):
    """Start of the burst and the half period, from the two breaks of A_LO (a_lo_clr)."""
    starts = wf.edges(time, command, 0.5 * (np.max(command) + np.min(command)), rising=True)
    if starts.size != 2:
        raise wf.MeasureError(f"expected two a_lo_clr pulses in one burst, found {starts.size}")
    return starts[0], 0.5 * (starts[1] - starts[0])


def figures(data):
    time = vector(data, "time")
    outa = vector(data, "v(outa)")
    outb = vector(data, "v(outb)")
    v9 = vector(data, "v(v9)")
    v7 = vector(data, "v(v7)")
    v2 = vector(data, "v(v2)")
    start, half = burst_timing(time, vector(data, "v(seq_a_lo_clr)"))
    if start + 5 * half > time[-1]:
        raise wf.MeasureError("the record ends before the burst")

    def rail(name, at):
        return wf.value_at(time, {"v9": v9, "v7": v7, "v2": v2}[name], at)

    # LEVELS
    # Targets are the rail differences at the pins: rest v7, high v9, low v7 - v2.
    differential = outa - outb
    plateaus = [
        (start - SAMPLE_BEFORE_S, "rest"),
        (start + half - SAMPLE_BEFORE_S, "high"),
        (start + 2 * half - SAMPLE_BEFORE_S, "low"),
        (start + 3 * half - SAMPLE_BEFORE_S, "high"),
        (start + 4 * half - SAMPLE_BEFORE_S, "low"),
        (time[-1], "rest"),
    ]
    errors = []
    for at, level in plateaus:
        target = {"rest": rail("v7", at), "high": rail("v9", at), "low": rail("v7", at) - rail("v2", at)}[level]
        errors.append(abs(wf.value_at(time, differential, at) - target))

    # EDGES
    def side_a_levels(at):
        return rail("v7", at), rail("v9", at)

    def side_b_levels(at):
        return 0.0, rail("v2", at)

    edge_list = [  # side, rising, window index
        ("a", True, 0), ("a", False, 1), ("a", True, 2), ("a", False, 3),
        ("b", True, 1), ("b", False, 2), ("b", True, 3), ("b", False, 4),
    ]
    slews = {}
    crossings = {}
    for side, rising, index in edge_list:
        first = start + index * half
        last = first + half
        low, high = (side_a_levels if side == "a" else side_b_levels)(first)
        signal = outa if side == "a" else outb
        slews.setdefault((side, rising), []).append(wf.slew(time, signal, low, high, rising, first, last))
        crossings[(side, index)] = wf.crossing(time, signal, 0.5 * (low + high), rising, first, last)

    # SHOOT-THROUGH
    # Both currents are positive from the upper rail towards the lower one.
    charges = []
    for index in range(5):
        first = start + index * half
        for high_name, low_name in (("i(i_a_hi)", "i(i_a_lo)"), ("i(i_b_hi)", "i(i_b_lo)")):
            charges.append(wf.overlap_charge(time, vector(data, high_name), vector(data, low_name),
                                             first, first + half))

    # DUTY
    def side_duty(side, rise_first, fall_first, rise_second, fall_second):
        rise_a = crossings[(side, rise_first)]
        rise_b = crossings[(side, rise_second)]
        period = rise_b - rise_a
        options = [wf.duty(rise_a, crossings[(side, fall_first)], rise_b),
                   wf.duty(rise_b, crossings[(side, fall_second)], rise_b + period)]
        return wf.worst(options, key=lambda value: abs(value - 50.0))

    # POWER
    enable = wf.crossing(time, vector(data, "v(en)"), 0.5 * np.max(vector(data, "v(en)")), True)
    power = np.zeros_like(time)
    for name in RAILS:
        power -= vector(data, f"v(src_{name})") * vector(data, f"i(v{name})")
    # The transducer still rings after the burst and moves charge through the rails,
    # so sleep power is read while asleep before the burst.
    sleep_power = wf.mean_over(time, power, enable - SLEEP_WINDOW_S, enable)
    active_energy = wf.energy(time, power, enable, time[-1]) - sleep_power * (time[-1] - enable)

    # STRESS
    stress = max(
        np.max(np.abs(vector(data, "v(xana.gate_a_hi)") - v9)),
        np.max(np.abs(vector(data, "v(xana.gate_a_lo)") - v7)),
        np.max(np.abs(vector(data, "v(xana.gate_b_hi)") - outb)),
        np.max(np.abs(vector(data, "v(xana.gate_b_lo)"))),
    )

    return {
        "level_error_v": max(errors),
        "slew_min_vns": min(min(values) for values in slews.values()),
        "shoot_max_pc": max(charges) * 1e12,
        "duty_a_pct": side_duty("a", 0, 1, 2, 3),
        "duty_b_pct": side_duty("b", 1, 2, 3, 4),
        "avg_power_uw": (active_energy / FRAME_S + sleep_power) * 1e6,
        "slew_a_rise_vns": min(slews[("a", True)]),
        "slew_a_fall_vns": min(slews[("a", False)]),
        "slew_b_rise_vns": min(slews[("b", True)]),
        "slew_b_fall_vns": min(slews[("b", False)]),
        "outb_min_v": float(np.min(outb)),
        "outa_max_v": float(np.max(outa)),
        "outb_below_ground_v": max(0.0, -float(np.min(outb))),
        "outa_above_v9_v": max(0.0, float(np.max(outa - v9))),
        "stress_v": float(stress),
        "active_energy_nj": active_energy * 1e9,
        "sleep_power_uw": sleep_power * 1e6,
    }


if __name__ == "__main__":
    raise SystemExit(run("burst.raw", figures))
