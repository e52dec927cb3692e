import numpy as np
from scipy.integrate import cumulative_trapezoid, trapezoid


class MeasureError(Exception):
    """A figure that the waveform does not give (no crossing, no edge, bad window)."""


def window(time, start, stop):
    """Index slice of the samples with start <= time <= stop."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    first = int(np.searchsorted(time, start, side="left"))
    last = int(np.searchsorted(time, stop, side="right"))
    if last - first < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than two samples")
    return slice(first, last)


def crossing(time, value, level, rising, start=None, stop=None):
    """Time of the first crossing of level in the given direction, linearly interpolated."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    first = max(0, int(np.searchsorted(time, start, side="right")) - 1)
    last = int(np.searchsorted(time, stop, side="left")) + 1
    times = edges(time[first:last], value[first:last], level, rising)
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")
    return times[0]


def edges(time, value, level, rising):
    """Times of every crossing of level in the given direction."""
    v = value - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return time[hits] + (time[hits + 1] - time[hits]) * (-v[hits]) / (v[hits + 1] - v[hits])


def slew(time, value, low, high, rising, start, stop):
    """10 to 90 % slew in V/ns of one edge between the levels low and high."""
    if high <= low:
        raise MeasureError(f"swing {low:.4g} to {high:.4g} V is not positive")
    swing = high - low
    ten = low + 0.1 * swing
    ninety = low + 0.9 * swing
    if rising:
        first = crossing(time, value, ten, True, start, stop)
        second = crossing(time, value, ninety, True, first, stop)
    else:
        first = crossing(time, value, ninety, False, start, stop)
        second = crossing(time, value, ten, False, first, stop)
    return 0.8 * swing / ((second - first) * 1e9)


def overlap_charge(time, current_high, current_low, start, stop):
    """Charge in C carried by both switches of a side at once, each current taken
    positive in the rail-to-rail direction."""
    span = window(time, start, stop)
    both = np.maximum(0.0, np.minimum(current_high[span], current_low[span]))
    return trapezoid(both, time[span])


def overlap_peak(current_high, current_low):
    """Largest current carried by both switches at once, in either direction."""
    return float(np.max(np.minimum(np.abs(current_high), np.abs(current_low))))


def duty(rise, fall, next_rise):
    """High time over the period, in %, from 50 % crossings."""
    period = next_rise - rise
    if period <= 0 or not rise < fall < next_rise:
        raise MeasureError(f"crossings out of order: rise {rise:.4g}, fall {fall:.4g}, next rise {next_rise:.4g} s")
    return 100.0 * (fall - rise) / period


def worst(values, key=lambda value: value):
    """The value whose key is largest; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=key)


def value_at(time, value, at):
    """Linear interpolation of value at one time inside the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s is outside the record")
    return float(np.interp(at, time, value))


def mean_over(time, value, start, stop):
    span = window(time, start, stop)
    return trapezoid(value[span], time[span]) / (time[span][-1] - time[span][0])


def energy(time, power, start, stop):
    span = window(time, start, stop)
    return trapezoid(power[span], time[span])


def extremes(time, value, start, stop):
    """Lowest and highest value over start to stop, ends interpolated."""
    span = window(time, start, stop)
    inside = np.concatenate((value[span], np.interp([start, stop], time, value)))
    return float(np.min(inside)), float(np.max(inside))


def overlap_tiles(time, current_high, current_low, origin, width, start, stop):
    """Largest overlap charge in any tile of the given width, in two tilings half a tile
    apart that start from origin, so that every overlap shorter than half a tile lies whole
    in one tile. The tiles are clipped to start and stop and cover that span without a gap."""
    if width <= 0 or stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"no tiles of {width:.4g} s between {start:.4g} and {stop:.4g} s")
    both = np.maximum(0.0, np.minimum(current_high, current_low))
    charge = cumulative_trapezoid(both, time, initial=0.0)
    largest = 0.0
    for offset in (0.0, 0.5 * width):
        first = origin + offset + np.floor((start - origin - offset) / width) * width
        bounds = np.clip(np.arange(first, stop + width, width), start, stop)
        largest = max(largest, float(np.max(np.diff(np.interp(bounds, time, charge)))))
    return largest
