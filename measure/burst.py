import numpy as np

from . import sequence
from . import waveform as wf
from .report import run, vector

FRAME_S = 106.4e-6       # one burst per frame
SETTLE_S = 15e-9         # a plateau starts this long after the make that completes it
CROSSING_WINDOW_S = 15e-9  # a 50 % crossing lies this long after its make at most
SLEEP_WINDOW_S = 300e-9  # sleep power is read over this span, ending just before en rises
HELD_WINDOW_CLOCKS = 4   # held side watched from the other side's break over this many clocks
TILE_CLOCKS = 10         # shoot-through tiles
RAILS = ("v9", "v7", "v4", "v5", "v2", "vdd")
LATCH_NODES = ("q", "qb")
SHIFTERS = ("xls_a_hi", "xls_a_lo")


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
    # Every 50 % crossing after en must be one of the burst's, inside its window after the make.
    levels = {"a": (float(np.mean(vector(data, "v(src_v7)"))), float(np.mean(vector(data, "v(src_v9)")))),
              "b": (0.0, float(np.mean(vector(data, "v(src_v2)"))))}
    signals = {"a": outa, "b": outb}
    crossings = {}
    for side in ("a", "b"):
        middle = 0.5 * sum(levels[side])
        after = wf.window(time, enable, time[-1])
        for rising in (True, False):
            found = wf.edges(time[after], signals[side][after], middle, rising)
            expected = [make for edge_side, up, _, make in edges if edge_side == side and up == rising]
            direction = "rising" if rising else "falling"
            if found.size != len(expected):
                raise wf.MeasureError(f"out{side}: {found.size} {direction} crossings after en, {len(expected)} expected")
            for at, make in zip(found, expected):
                if not make <= at <= make + CROSSING_WINDOW_S:
                    raise wf.MeasureError(f"out{side}: {direction} crossing at {at:.6g} s, expected within "
                                          f"{CROSSING_WINDOW_S * 1e9:.0f} ns after {make:.6g} s")
            crossings[(side, rising)] = list(found)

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
    slews = {}
    for side, rising, broken, made in edges:
        low, high = levels[side]
        slews.setdefault((side, rising), []).append(
            wf.slew(time, signals[side], low, high, rising, broken, made + CROSSING_WINDOW_S + SETTLE_S))

    # DUTY
    def side_duty(side):
        rises, falls = crossings[(side, True)], crossings[(side, False)]
        period = rises[1] - rises[0]
        options = [wf.duty(rises[0], falls[0], rises[1]), wf.duty(rises[1], falls[1], rises[1] + period)]
        return wf.worst(options, key=lambda value: abs(value - 50.0))

    # SHOOT-THROUGH
    # Both currents are positive from the upper rail towards the lower one.
    width = TILE_CLOCKS * clock.period
    charges = [wf.overlap_tiles(time, vector(data, high), vector(data, low), clock.at(0), width, time[0], time[-1])
               for high, low in (("i(i_a_hi)", "i(i_a_lo)"), ("i(i_b_hi)", "i(i_b_lo)"))]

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
    for name in RAILS:
        power = -vector(data, f"v(src_{name})") * vector(data, f"i(v{name})")
        sleep_power = wf.mean_over(time, power, sleep_start, enable)
        active = wf.energy(time, power, enable, time[-1]) - sleep_power * (time[-1] - enable)
        frame_energy[name] = active + sleep_power * FRAME_S

    results = {
        "level_error_v": max(errors + [rest_a, rest_b]),
        "slew_min_vns": min(min(values) for values in slews.values()),
        "shoot_max_pc": max(charges) * 1e12,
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
    for side in ("a", "b"):
        for index, value in enumerate(held[side], 1):
            results[f"held_{side}_{index}_v"] = value
    for name in RAILS:
        results[f"energy_{name}_nj"] = frame_energy[name] * 1e9
    return results


def latch_figures(data):
    """Largest excursion of the top latch nodes beyond their floating rails."""
    v9 = vector(data, "v(v9)")
    v4 = vector(data, "v(v4)")
    below, above = 0.0, 0.0
    for shifter in SHIFTERS:
        for node in LATCH_NODES:
            value = vector(data, f"v(xana.{shifter}.{node})")
            below = max(below, float(np.max(v4 - value)))
            above = max(above, float(np.max(value - v9)))
    return {"latch_below_vlo_v": below, "latch_above_vhi_v": above}


if __name__ == "__main__":
    raise SystemExit(run("burst.raw", figures, with_stress=True, extra=latch_figures))
