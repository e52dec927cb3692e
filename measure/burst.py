import numpy as np

from . import sequence
from . import waveform as wf
from .report import run, vector

FRAME_S = 106.4e-6       # one burst per frame
SETTLE_S = 15e-9         # a plateau starts this long after the make that completes it
CROSSING_WINDOW_S = 15e-9  # the ramp bench's first crossing lies this long after its make at most
SLEEP_WINDOW_S = 300e-9  # sleep power is read over this span, ending just before en rises
HELD_WINDOW_CLOCKS = 4   # held side watched from the other side's break over this many clocks
RAILS = ("v9", "v7", "v4", "v5", "v2", "vdd")
SWITCHES = ("a_hi", "a_lo", "b_hi", "b_lo")
LATCH_NODES = ("q", "qb")
SHIFTERS = ("xls_a_hi", "xls_a_lo")
MOTIONAL_F = 4e-12       # the transducer's motional capacitance (benches/common.spice)


def side_levels(data):
    """Rest and driven rail of each side, from the bench's sources."""
    return {"a": (float(np.mean(vector(data, "v(src_v7)"))), float(np.mean(vector(data, "v(src_v9)")))),
            "b": (0.0, float(np.mean(vector(data, "v(src_v2)"))))}


def edge_timing(time, signals, levels, edges, start):
    """50 % crossings of both sides after start, matched in order to the burst's edges.

    Returns the crossings by (side, rising) and each side's delays in s from the bench
    clock edge of each make to its crossing, in order of time. Every crossing after start
    must be one of the burst's, and none may come before its make."""
    after = wf.window(time, start, time[-1])
    crossings = {}
    delays = {"a": [], "b": []}
    for side in ("a", "b"):
        middle = 0.5 * sum(levels[side])
        pairs = []
        for rising in (True, False):
            found = wf.edges(time[after], signals[side][after], middle, rising)
            expected = [make for edge_side, up, _, make in edges if edge_side == side and up == rising]
            direction = "rising" if rising else "falling"
            if found.size != len(expected):
                raise wf.MeasureError(f"out{side}: {found.size} {direction} crossings after "
                                      f"{start:.6g} s, {len(expected)} expected")
            for at, make in zip(found, expected):
                if at < make:
                    raise wf.MeasureError(f"out{side}: {direction} crossing at {at:.6g} s, before its make at {make:.6g} s")
                pairs.append((make, at))
            crossings[(side, rising)] = list(found)
        delays[side] = [at - make for make, at in sorted(pairs)]
    return crossings, delays


def timing_figures(delays):
    results = {"edge_delay_max_ns": max(max(values) for values in delays.values()) * 1e9,
               "edge_delay_min_ns": min(min(values) for values in delays.values()) * 1e9}
    for side in ("a", "b"):
        for index, delay in enumerate(delays[side], 1):
            results[f"edge_{side}_{index}_delay_ns"] = delay * 1e9
    return results


def overlap_figures(data):
    """Largest overlap episode of each side, and of both, in pC."""
    time = vector(data, "time")
    charges = {side: wf.largest_overlap(time, vector(data, f"i(i_{side}_hi)"), vector(data, f"i(i_{side}_lo)"))
               for side in ("a", "b")}
    return {"shoot_max_pc": max(charges.values()) * 1e12,
            "shoot_a_max_pc": charges["a"] * 1e12,
            "shoot_b_max_pc": charges["b"] * 1e12}


def figures(data):
    time = vector(data, "time")
    outa = vector(data, "v(outa)")
    outb = vector(data, "v(outb)")
    v9 = vector(data, "v(v9)")
    v7 = vector(data, "v(v7)")
    v4 = vector(data, "v(v4)")
    v2 = vector(data, "v(v2)")
    en = vector(data, "v(en)")
    clock = sequence.Clock(time, vector(data, "v(src_clk)"))
    enable = wf.crossing(time, en, 0.5 * np.max(en), True)
    burst = sequence.Burst(clock, enable)
    if burst.end + SETTLE_S >= time[-1]:
        raise wf.MeasureError("the record ends before the burst")
    edges = burst.edges()

    # EDGE COUNT AND TIMING
    # Every 50 % crossing after en must be one of the burst's, and each is timed from its make.
    levels = side_levels(data)
    signals = {"a": outa, "b": outb}
    crossings, delays = edge_timing(time, signals, levels, edges, enable)

    # LEVELS
    # Targets are the rail differences at the pins: rest v7, high v9, low v7 - v2.
    differential = outa - outb
    target = {"rest": v7, "high": v9, "low": v7 - v2}
    plateaus = [
        ("rest", enable, burst.time(0)),
        ("high", burst.time(1) + SETTLE_S, burst.time(sequence.HALF)),
        ("low", burst.time(sequence.SIDE_B_BREAKS[0] + 1) + SETTLE_S, burst.time(2 * sequence.HALF)),
        ("high", burst.time(sequence.SIDE_B_BREAKS[1] + 1) + SETTLE_S, burst.time(3 * sequence.HALF)),
        ("low", burst.time(sequence.SIDE_B_BREAKS[2] + 1) + SETTLE_S, burst.time(4 * sequence.HALF)),
        ("rest", burst.end + SETTLE_S, time[-1]),
    ]
    errors = []
    for level, start, stop in plateaus:
        errors.extend(np.abs(wf.extremes(time, differential - target[level], start, stop)))
    rest_a = max(np.abs(wf.extremes(time, outa - v7, burst.end + SETTLE_S, time[-1])))
    rest_b = max(np.abs(wf.extremes(time, outb, burst.end + SETTLE_S, time[-1])))

    # SLEW
    # Each edge is read from its break to its own 50 % crossing plus the settling time, so a
    # late edge still gives its slew.
    slews = {}
    found = {key: iter(values) for key, values in crossings.items()}
    for side, rising, broken, _ in edges:
        low, high = levels[side]
        stop = next(found[(side, rising)]) + SETTLE_S
        slews.setdefault((side, rising), []).append(wf.slew(time, signals[side], low, high, rising, broken, stop))

    # DUTY
    def side_duty(side):
        rises, falls = crossings[(side, True)], crossings[(side, False)]
        period = rises[1] - rises[0]
        options = [wf.duty(rises[0], falls[0], rises[1]), wf.duty(rises[1], falls[1], rises[1] + period)]
        return wf.worst(options, key=lambda value: abs(value - 50.0))

    # SHOOT-THROUGH AND SWITCH CURRENT
    # Both currents are positive from the upper rail towards the lower one.
    shoot = overlap_figures(data)
    peaks = {f"i_{switch}_peak_ma": float(np.max(np.abs(vector(data, f"i(i_{switch})")))) * 1e3 for switch in SWITCHES}

    # HELD SIDE
    # The side that a switch holds moves by its switch's drop while the other side slews.
    held = {"a": [], "b": []}
    for side, _, broken, _ in edges:
        other = "b" if side == "a" else "a"
        stop = broken + HELD_WINDOW_CLOCKS * clock.period
        low, high = wf.extremes(time, signals[other], broken, stop)
        start_value = wf.value_at(time, signals[other], broken)
        held[other].append(max(high - start_value, start_value - low))

    # FLOATING SUPPLY
    floating = v9 - v4
    nominal = float(np.mean(vector(data, "v(src_v9)") - vector(data, "v(src_v4)")))
    low, high = wf.extremes(time, floating, time[0] + 20e-9, time[-1])

    # POWER
    # Each rail's energy a frame is its wake and burst energy less its own sleep share, plus
    # sleep over the whole frame. A rail that takes energy back is not credited with it.
    sleep_start = enable - SLEEP_WINDOW_S
    if sleep_start < clock.at(0) + 200e-9:
        raise wf.MeasureError("en rises before the sleep window is settled")
    frame_energy = {}
    sleep_current = {}
    for name in RAILS:
        power = -vector(data, f"v(src_{name})") * vector(data, f"i(v{name})")
        sleep_power = wf.mean_over(time, power, sleep_start, enable)
        sleep_current[name] = abs(wf.mean_over(time, vector(data, f"i(v{name})"), sleep_start, enable))
        active = wf.energy(time, power, enable, time[-1]) - sleep_power * (time[-1] - enable)
        frame_energy[name] = active + sleep_power * FRAME_S

    # The transducer still rings when the record ends. The charge that its motional capacitor
    # takes until it rests at the differential rest level (outa on v7, outb on ground) comes
    # through A_LO from v7, so v7's energy counts it. Without it, v7's energy would follow the
    # phase of the ringing at the end of the record.
    if "v(xload.motion_c)" in data:
        rest = v7[-1] - outb[-1]
        across = outa[-1] - vector(data, "v(xload.motion_c)")[-1]
        frame_energy["v7"] += float(np.mean(vector(data, "v(src_v7)"))) * MOTIONAL_F * (rest - across)

    results = {
        "level_error_v": max(errors + [rest_a, rest_b]),
        "slew_min_vns": min(min(values) for values in slews.values()),
        "duty_a_pct": side_duty("a"),
        "duty_b_pct": side_duty("b"),
        "avg_power_uw": sum(max(0.0, energy) for energy in frame_energy.values()) / FRAME_S * 1e6,
        "avg_power_credited_uw": sum(frame_energy.values()) / FRAME_S * 1e6,
        "slew_a_rise_vns": min(slews[("a", True)]),
        "slew_a_fall_vns": min(slews[("a", False)]),
        "slew_b_rise_vns": min(slews[("b", True)]),
        "slew_b_fall_vns": min(slews[("b", False)]),
        "rest_a_error_v": rest_a,
        "rest_b_error_v": rest_b,
        "outb_min_v": float(np.min(outb)),
        "outa_max_v": float(np.max(outa)),
        "outb_below_ground_v": max(0.0, -float(np.min(outb))),
        "outa_above_v9_v": max(0.0, float(np.max(outa - v9))),
        "held_a_v": max(held["a"]),
        "held_b_v": max(held["b"]),
        "floating_supply_error_v": max(nominal - low, high - nominal),
        "floating_supply_min_v": low,
    }
    results.update(shoot)
    results.update(timing_figures(delays))
    results.update(peaks)
    for side in ("a", "b"):
        for index, value in enumerate(held[side], 1):
            results[f"held_{side}_{index}_v"] = value
    for name in RAILS:
        results[f"energy_{name}_nj"] = frame_energy[name] * 1e9

    # Sleep current of each rail over the window that the average power reads, with the
    # sequencer in d_cosim, which draws none.
    results["sleep_i_total_ua"] = sum(sleep_current.values()) * 1e6
    for name in RAILS:
        results[f"sleep_i_{name}_ua"] = sleep_current[name] * 1e6
    return results


def latch_figures(data):
    """Largest excursion of the top latch nodes beyond their floating rails, and the largest
    excess of a latch node's distance from the opposite rail over the DC floating supply: the
    supply's overshoot and the clamps' depth together, which a latch gate sees."""
    v9 = vector(data, "v(v9)")
    v4 = vector(data, "v(v4)")
    nominal = float(np.mean(vector(data, "v(src_v9)") - vector(data, "v(src_v4)")))
    below, above, excess = 0.0, 0.0, 0.0
    for shifter in SHIFTERS:
        for node in LATCH_NODES:
            value = vector(data, f"v(xana.{shifter}.{node})")
            below = max(below, float(np.max(v4 - value)))
            above = max(above, float(np.max(value - v9)))
            excess = max(excess, float(np.max(np.maximum(v9 - value, value - v4))) - nominal)
    return {"latch_below_vlo_v": below, "latch_above_vhi_v": above, "floating_excess_v": excess}


def sleep_spans(data):
    """The record up to en: the reset's wake, the refresh, the sleep order and the sleep with
    the clock running at the pin, whose stress is printed under the prefix sleep_."""
    time = vector(data, "time")
    en = vector(data, "v(en)")
    return {"sleep_": (float(time[0]), wf.crossing(time, en, 0.5 * np.max(en), True))}


if __name__ == "__main__":
    raise SystemExit(run("burst.raw", figures, with_stress=True, extra=latch_figures, spans=sleep_spans))
