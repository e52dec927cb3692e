import copy

import numpy as np

from . import waveform as wf

# PS_SEQ SCHEDULE
# Clocks of the gated clock, as set in rtl/ps_seq.sv.
WAKE_CLOCKS = 80
HALF = 20
SIDE_B_LAG = 3

# The first break is registered on clock edge FIRST_BREAK, counting the first edge after
# en rises as edge 1: two edges leave the reset synchroniser, WAKE_CLOCKS steps of the wake
# order and four of the refresh follow, one idle step sees the request and one registers it.
FIRST_BREAK = WAKE_CLOCKS + 8

# Side A breaks on these clocks after the first break and makes one clock later.
SIDE_A_BREAKS = (0, HALF, 2 * HALF, 3 * HALF)
SIDE_A_RISING = (True, False, True, False)
# Side B follows each of side A's middle and last edges by SIDE_B_LAG clocks.
SIDE_B_BREAKS = tuple(at + SIDE_B_LAG for at in (HALF, 2 * HALF, 3 * HALF, 4 * HALF))
SIDE_B_RISING = (True, False, True, False)

# A fire edge during a burst starts the next one with no idle time: the burst's steps run to
# two clocks past side B's last break, and one idle step follows.
NEXT_BURST = SIDE_B_BREAKS[-1] + 4


class Clock:
    """Rising edges of the bench's own clock source."""

    def __init__(self, time, clock):
        self.edges = wf.edges(time, clock, 0.5 * (np.max(clock) + np.min(clock)), True)
        if self.edges.size < 3:
            raise wf.MeasureError(f"the bench clock has {self.edges.size} rising edges")
        periods = np.diff(self.edges)
        self.period = float(np.median(periods))
        if np.max(np.abs(periods - self.period)) > 0.01 * self.period:
            raise wf.MeasureError("the bench clock is not periodic over the record")

    def first_after(self, at):
        """Index of the first rising edge after the given time."""
        later = np.nonzero(self.edges > at)[0]
        if later.size == 0:
            raise wf.MeasureError(f"no clock edge after {at:.4g} s")
        return int(later[0])

    def at(self, index):
        if not 0 <= index < self.edges.size:
            raise wf.MeasureError(f"clock edge {index} is outside the record")
        return float(self.edges[index])


class Burst:
    """Clock times of one burst requested by en and fire rising together at t_request."""

    def __init__(self, clock, t_request):
        self.clock = clock
        self.first = clock.first_after(t_request) + FIRST_BREAK - 1

    def following(self):
        """The burst that a fire edge during this one requests."""
        burst = copy.copy(self)
        burst.first = self.first + NEXT_BURST
        return burst

    def clock_before(self, at):
        """Burst clock of the last edge at or before the given time, counted from the first break."""
        return self.clock.first_after(at) - 1 - self.first

    def time(self, clocks):
        """Time of the clock edge that many clocks after the first break."""
        return self.clock.at(self.first + clocks)

    def edges(self):
        """(side, rising, break time, make time) of every transition, in order of time."""
        result = []
        for side, breaks, rising in (("a", SIDE_A_BREAKS, SIDE_A_RISING), ("b", SIDE_B_BREAKS, SIDE_B_RISING)):
            for at, up in zip(breaks, rising):
                result.append((side, up, self.time(at), self.time(at + 1)))
        return sorted(result, key=lambda edge: edge[2])

    @property
    def end(self):
        """Make time of the last edge."""
        return self.time(SIDE_B_BREAKS[-1] + 1)
