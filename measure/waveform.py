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


def overlap_episodes(time, current_high, current_low):
    """(charge in C, start, stop) of every episode in which both switches of a side conduct
    at once, each current taken positive in the rail-to-rail direction. An episode is a
    run of samples in which both currents are positive, and it is integrated whole."""
    both = np.minimum(current_high, current_low)
    conducting = both > 0
    charge = cumulative_trapezoid(np.where(conducting, both, 0.0), time, initial=0.0)
    steps = np.diff(conducting.astype(int))
    starts = list(np.nonzero(steps == 1)[0] + 1)
    stops = list(np.nonzero(steps == -1)[0])
    if conducting[0]:
        starts.insert(0, 0)
    if conducting[-1]:
        stops.append(conducting.size - 1)

    # The samples on either side of a run hold no overlap, so the run's charge reaches
    # out to them and takes in its ramps.
    episodes = []
    for first, last in zip(starts, stops):
        before = max(first - 1, 0)
        after = min(last + 1, conducting.size - 1)
        episodes.append((float(charge[after] - charge[before]), float(time[before]), float(time[after])))
    return episodes


def largest_overlap(time, current_high, current_low):
    """Charge in C of the largest overlap episode, 0 if the switches never overlap."""
    return max((charge for charge, _, _ in overlap_episodes(time, current_high, current_low)), default=0.0)
