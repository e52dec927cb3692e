from measure import sequence

CLOCK_S = 5e-9
EDGE_S = 0.2e-9          # command edges, as the bench inputs
HALF = sequence.HALF
B_BREAK = sequence.SIDE_B_LAG
B_MAKE = sequence.SIDE_B_LAG + 1
LENGTH = 4 * HALF + B_MAKE + 1   # clocks of one burst, first break to last make and one more

# TOP PULSES AND BOTTOM LEVELS
# Clocks from the first break at which each command is high, as ps_seq emits them.
PULSES = {
    "a_lo_clr": (0, 2 * HALF),
    "a_hi_set": (1, 2 * HALF + 1),
    "a_hi_clr": (HALF, 3 * HALF),
    "a_lo_set": (HALF + 1, 3 * HALF + 1),
}
PULSE_CLOCKS = 2
B_HI_SPANS = ((HALF + B_MAKE, 2 * HALF + B_BREAK), (3 * HALF + B_MAKE, 4 * HALF + B_BREAK))
B_LO_GAPS = ((HALF + B_BREAK, 2 * HALF + B_MAKE), (3 * HALF + B_BREAK, 4 * HALF + B_MAKE))

# Levels of the top switches for the model, made with the set pulse and broken with the clear pulse
A_HI_SPANS = ((1, HALF), (2 * HALF + 1, 3 * HALF))
A_LO_GAPS = ((0, HALF + 1), (2 * HALF, 3 * HALF + 1))


def complement(gaps):
    """High spans of a command that is low only in the given gaps; None is an open end."""
    starts = [None] + [high for _, high in gaps]
    stops = [low for low, _ in gaps] + [None]
    return list(zip(starts, stops))


def pwl(spans, start_s, high):
    """PWL points of a command that is high over the given clock spans, clock 0 at start_s."""
    points = [(0.0, high if spans[0][0] is None else 0.0)]
    for first, last in spans:
        if first is not None:
            rise = start_s + first * CLOCK_S
            points += [(rise, 0.0), (rise + EDGE_S, high)]
        if last is not None:
            fall = start_s + last * CLOCK_S
            points += [(fall, high), (fall + EDGE_S, 0.0)]
    return points


def commands(start_s, high, levels):
    """Command name to PWL points for one burst whose first break is at start_s.

    With levels, the top switches take one level each (a_hi_on, a_lo_on) for the model;
    otherwise they take ps_seq's set and clear pulses."""
    result = {
        "b_hi_on": pwl(B_HI_SPANS, start_s, high),
        "b_lo_on": pwl(complement(B_LO_GAPS), start_s, high),
    }
    if levels:
        result["a_hi_on"] = pwl(A_HI_SPANS, start_s, high)
        result["a_lo_on"] = pwl(complement(A_LO_GAPS), start_s, high)
    else:
        for name, starts in PULSES.items():
            result[name] = pwl([(at, at + PULSE_CLOCKS) for at in starts], start_s, high)
    return result


def edges(start_s):
    """(side, rising, break time, make time) of the four edges of each side, in time order."""
    result = []
    for index, at in enumerate(sequence.SIDE_A_BREAKS):
        result.append(("a", sequence.SIDE_A_RISING[index], start_s + at * CLOCK_S, start_s + (at + 1) * CLOCK_S))
    for index, at in enumerate(sequence.SIDE_B_BREAKS):
        result.append(("b", sequence.SIDE_B_RISING[index], start_s + at * CLOCK_S, start_s + (at + 1) * CLOCK_S))
    return sorted(result, key=lambda edge: edge[2])


def spice(points):
    # Ten digits keep the 0.2 ns command edges apart over the 10 ms power record.
    return "pwl(" + " ".join(f"{time:.10g} {value:.6g}" for time, value in points) + ")"
