import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from . import sequence
from . import stress
from . import waveform as wf
from .burst import CROSSING_WINDOW_S
from .raw import RawError, read
from .report import vector

RAILS = ("vdd", "v9", "v7", "v4", "v5", "v2")
LEVEL_TOLERANCE_V = 0.1     # each side this close to its rail from en to the first edge, and on the first plateau
PLATEAU_AFTER_S = 90e-9
CLOCK_BEFORE_EN_S = 50e-9   # the clock runs this long before en at least
LATCH_MARGIN_V = 0.5        # a top gate this close to a rail is on or off
FALL_START = 0.95           # a rail below this part of its first value has started to fall
SUSTAINED_S = 10e-9         # crowbar current is averaged over this time
BEFORE_FALL_S = 100e-9      # a power-down record is judged from this long before the first rail falls
SETTLED = 0.99              # a rail above this part of its last value has finished its ramp
AFTER_RAMPS_S = 50e-9       # the stress of a power-up is judged until this long after the last ramp

# JUNCTIONS
# Saved currents, positive in the forward direction of each junction. BSIM4 gives a PMOS
# junction current in its n-type frame, so forward reads positive there too. ngspice writes
# the diode currents, a difference of two vectors, with no current type (no "i()").
JUNCTIONS = {
    "pw_dnw": ("i_pw_a_hi", "i_pw_a_lo"),                       # p-well (v4) to deep n-well (v9)
    "dnw_sub": ("i_dnw_a_hi", "i_dnw_a_lo"),                    # substrate to deep n-well (v9)
    "a_lo_nwell": ("i(i_a_lo_bs)", "i(i_a_lo_bd)"),             # A_LO source (v7) and drain (outa) to n-well (v9)
    "a_hi_nwell": ("i(i_a_hi_bs)", "i(i_a_hi_bd)"),             # A_HI drain (outa) to n-well (v9)
}


def span_of(data, start, stop):
    time = vector(data, "time")
    return wf.window(time, start, stop)


def series_current(current_high, current_low):
    """Current that flows through both switches of a side in the same rail-to-rail direction,
    signed by that direction; zero where the two currents flow into or out of the output."""
    same = current_high * current_low > 0
    return np.where(same, np.sign(current_high) * np.minimum(np.abs(current_high), np.abs(current_low)), 0.0)


def sustained_peak(time, current, width=SUSTAINED_S):
    """Largest magnitude of the current averaged over any window of the given width."""
    if time[-1] - time[0] < width:
        raise wf.MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than the {width:.4g} s average")
    charge = cumulative_trapezoid(current, time, initial=0.0)
    starts = time[time + width <= time[-1]]
    average = (np.interp(starts + width, time, charge) - np.interp(starts, time, charge)) / width
    return float(np.max(np.abs(average)))


def latch_state(gate, vhi, vlo):
    """1 for a top switch made (gate at vlo), 0 for broken (gate at vhi), 0.5 in between."""
    if vhi - vlo < 2 * LATCH_MARGIN_V:
        return 0.5
    if gate - vlo < LATCH_MARGIN_V:
        return 1.0
    if vhi - gate < LATCH_MARGIN_V:
        return 0.0
    return 0.5


def first_burst(data, enable):
    """Wake time in ns of a correct first edge after en, or the reason why there is none."""
    time = vector(data, "time")
    outa, outb = vector(data, "v(outa)"), vector(data, "v(outb)")
    v9, v7 = vector(data, "v(v9)"), vector(data, "v(v7)")
    running = wf.window(time, enable - CLOCK_BEFORE_EN_S, time[-1])
    clock = sequence.Clock(time[running], vector(data, "v(src_clk)")[running])
    burst = sequence.Burst(clock, enable)
    first_break = burst.time(0)
    rest_a = max(np.abs(wf.extremes(time, outa - v7, enable, first_break)))
    rest_b = max(np.abs(wf.extremes(time, outb, enable, first_break)))
    if max(rest_a, rest_b) > LEVEL_TOLERANCE_V:
        return None, first_break, f"a side leaves its rest rail before the first edge: outa {rest_a:.3g} V, outb {rest_b:.3g} V off"
    middle = 0.5 * (wf.value_at(time, v7, enable) + wf.value_at(time, v9, enable))
    make = burst.time(1)
    try:
        edge = wf.crossing(time, outa, middle, True, enable, time[-1])
    except wf.MeasureError:
        return None, first_break, "outa never rises after en"
    if not make <= edge <= make + CROSSING_WINDOW_S:
        return None, first_break, f"first edge at {edge:.6g} s, expected within {CROSSING_WINDOW_S * 1e9:.0f} ns after {make:.6g} s"
    plateau = edge + PLATEAU_AFTER_S
    if plateau > time[-1]:
        raise wf.MeasureError("the record ends before the first plateau after en")
    error_a = abs(wf.value_at(time, outa, plateau) - wf.value_at(time, v9, plateau))
    error_b = abs(wf.value_at(time, outb, plateau))
    if max(error_a, error_b) > LEVEL_TOLERANCE_V:
        return None, first_break, f"wrong first plateau: outa {error_a:.3g} V, outb {error_b:.3g} V off"
    return (edge - enable) * 1e9, first_break, ""


def figures(data):
    """Figures of one order, the notes that go with them and the span over which its stress
    is judged. A power-up record has en rising after the ramps, and its stress is judged over
    the ramps; a power-down record has none and its rails fall."""
    time = vector(data, "time")
    en = vector(data, "v(en)")
    rails = {name: vector(data, f"v({name})") for name in RAILS}
    values, notes = {}, {}

    powering_up = np.max(en) > 0.5 * np.max(rails["vdd"]) > 0.1
    if powering_up:
        enable = wf.crossing(time, en, 0.5 * np.max(en), True)
        wake, first_break, reason = first_burst(data, enable)
        sequencing_start, sequencing_end, state_at = time[0], first_break, enable
        settled = max(float(time[np.nonzero(rail < SETTLED * rail[-1])[0][-1]]) for rail in rails.values())
        stress_window = (time[0], min(settled + AFTER_RAMPS_S, enable))
        values["first_burst"] = 0.0 if wake is None else 1.0
        if wake is None:
            notes["first burst"] = reason
        else:
            values["wake_ns"] = wake
    else:
        # The latch state is read where the first rail starts to fall.
        starts = []
        for name, rail in rails.items():
            if rail[0] < 0.5:
                raise wf.MeasureError(f"neither en rises nor does {name} start up")
            below = np.nonzero(rail < FALL_START * rail[0])[0]
            if below.size == 0:
                raise wf.MeasureError(f"{name} never falls")
            starts.append(time[below[0]])
        sequencing_end, state_at = time[-1], min(starts)
        # The reset and sleep orders before the fall are ordinary operation, and the first
        # nanoseconds settle the operating point, so the figures start shortly before the fall.
        sequencing_start = max(time[0], state_at - BEFORE_FALL_S)
        stress_window = (sequencing_start, sequencing_end)

    # CROWBAR
    # The ramp bench's overlap takes the smaller magnitude of the two currents at each instant,
    # which also counts an edge's charge into the output through the other switch's capacitance.
    # The crowbar is the series current alone, in either rail-to-rail direction, over 10 ns.
    span = span_of(data, sequencing_start, sequencing_end)
    for side in ("a", "b"):
        high, low = vector(data, f"i(i_{side}_hi)")[span], vector(data, f"i(i_{side}_lo)")[span]
        values[f"overlap_{side}_ua"] = wf.overlap_peak(high, low) * 1e6
        values[f"crowbar_{side}_ua"] = sustained_peak(time[span], series_current(high, low)) * 1e6

    # TOP LATCHES
    vhi, vlo = wf.value_at(time, rails["v9"], state_at), wf.value_at(time, rails["v4"], state_at)
    for name in ("a_hi", "a_lo"):
        gate = wf.value_at(time, vector(data, f"v(xana.gate_{name})"), state_at)
        values[f"latch_{name}_made"] = latch_state(gate, vhi, vlo)

    # JUNCTIONS
    for name, currents in JUNCTIONS.items():
        forward = max(float(np.max(vector(data, current)[span])) for current in currents)
        values[f"{name}_forward_ua"] = max(forward, 0.0) * 1e6
    values["pw_dnw_bias_v"] = float(np.max(rails["v4"][span] - rails["v9"][span]))
    values["a_lo_source_bias_v"] = float(np.max(rails["v7"][span] - rails["v9"][span]))
    return values, notes, stress_window


def stress_figures(listings, nodes, start, stop):
    """Largest stress of each device and capacitor class between start and stop, with the
    device that gives it."""
    return stress.record_figures(listings, stress.span(nodes, start, stop))


COMMANDS = ("a_hi_set", "a_hi_clr", "a_lo_set", "a_lo_clr", "b_hi_on")


def gates_figures(data):
    """vdd last with rst_n high: what the sequencer commands once vdd is up."""
    time = vector(data, "time")
    vdd = vector(data, "v(vdd)")
    valid = wf.crossing(time, vdd, 0.9 * np.max(vdd), True)
    after = span_of(data, valid, time[-1])
    half = 0.5 * np.max(vdd)
    values = {}
    for name in COMMANDS:
        command = vector(data, f"v(seq_{name})")[after]
        values[f"{name}_pulses"] = float(wf.edges(time[after], command, half, True).size + (command[0] > half))
    values["commands"] = sum(values[f"{name}_pulses"] for name in COMMANDS)
    values["gclk_edges"] = float(wf.edges(time[after], vector(data, "v(gclk)")[after], half, True).size)
    values["wake_end"] = float(vector(data, "v(wake)")[-1] > half)
    values["bias_en_end"] = float(vector(data, "v(seq_bias_en)")[-1] > half)
    values["b_lo_on_end"] = float(vector(data, "v(seq_b_lo_on)")[-1] > half)
    for side in ("a", "b"):
        high, low = vector(data, f"i(i_{side}_hi)"), vector(data, f"i(i_{side}_lo)")
        values[f"overlap_{side}_ua"] = wf.overlap_peak(high, low) * 1e6
        values[f"crowbar_{side}_ua"] = sustained_peak(time, series_current(high, low)) * 1e6
    vhi, vlo = vector(data, "v(v9)")[-1], vector(data, "v(v4)")[-1]
    for name in ("a_hi", "a_lo"):
        values[f"latch_{name}_made"] = latch_state(vector(data, f"v(xana.gate_{name})")[-1], vhi, vlo)
    return values, {}, (time[0], time[-1])


# JUNCTION BOUNDARY
# The deck holds each step of the moved rail for 1 us from 3 us; the currents are read over
# the last 100 ns of each step, where the capacitance current has died away.
FIRST_STEP_END_S = 3e-6
STEP_S = 1e-6
STEPS = 21
READ_S = 100e-9
BOUNDARY_UA = 1.0         # the bias at which the forward current reaches this is the boundary
RATED_BIAS_V = 0.3        # forward current is also given at this bias
BOUNDARY_GROUPS = {
    "v4": (("pw_dnw", ("i_pw_a_hi", "i_pw_a_lo")),),
    "v7": (("a_lo_nwell", ("i(i_a_lo_bs)", "i(i_a_lo_bd)")), ("a_hi_nwell", ("i(i_a_hi_bd)",))),
}


def bias_at(biases, currents, level):
    """Bias at which the current first reaches level, interpolated in log current, or None."""
    above = np.nonzero(currents >= level)[0]
    if above.size == 0:
        return None
    k = above[0]
    if k == 0 or currents[k - 1] <= 0:
        return float(biases[k])
    share = (np.log(level) - np.log(currents[k - 1])) / (np.log(currents[k]) - np.log(currents[k - 1]))
    return float(biases[k - 1] + share * (biases[k] - biases[k - 1]))


def boundary_figures(data):
    """Forward current of the rail that steps above v9, and of its junctions, at each step."""
    time = vector(data, "time")
    v9 = vector(data, "v(v9)")
    ends = FIRST_STEP_END_S + STEP_S * np.arange(STEPS)
    if time[-1] < ends[-1]:
        raise wf.MeasureError(f"the record ends at {time[-1]:.4g} s, before its last step")
    moved = [name for name in BOUNDARY_GROUPS if wf.value_at(time, vector(data, f"v({name})") - v9, ends[-1]) > 0.1]
    if len(moved) != 1:
        raise wf.MeasureError(f"{len(moved)} rails end above v9, expected one")
    rail = moved[0]

    def levels(value):
        return np.array([wf.mean_over(time, value, end - READ_S, end) for end in ends])

    biases = levels(vector(data, f"v({rail})") - v9)
    groups = {"rail": levels(vector(data, f"i(vsense_{rail})"))}
    groups["rail"] = groups["rail"] - groups["rail"][0]
    for name, currents in BOUNDARY_GROUPS[rail]:
        groups[name] = levels(sum(vector(data, current) for current in currents))

    values, notes = {"moved_rail": float(rail[1:]), "largest_bias_v": float(biases[-1])}, {}
    for name, currents in groups.items():
        values[f"{name}_at_rated_ua"] = float(np.interp(RATED_BIAS_V, biases, currents)) * 1e6
        values[f"{name}_largest_ua"] = float(currents[-1]) * 1e6
        boundary = bias_at(biases, currents, BOUNDARY_UA * 1e-6)
        if boundary is None:
            notes[name] = f"below {BOUNDARY_UA:g} uA up to {biases[-1]:.3f} V"
        else:
            values[f"{name}_boundary_v"] = boundary
    return values, notes


def report(values, places, notes):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, place in places.items():
        print(f"worst of {name}: {place}")
    for name, note in notes.items():
        print(f"{name}: {note}")


def main(folder, gates=False, junctions=False):
    places = {}
    try:
        if junctions:
            values, notes = boundary_figures(read(folder / "sequencing_junctions.raw"))
            report(values, places, notes)
            return 0
        if gates:
            values, notes, (start, stop) = gates_figures(read(folder / "sequencing_gates.raw"))
        else:
            values, notes, (start, stop) = figures(read(folder / "sequencing.raw"))
        nodes = read(folder / "stress.raw")
        listings = stress.read_listings(folder)
        worst, places = stress_figures(listings, nodes, start, stop)
        values.update(worst)
        # The wake and the burst after the ramps, for comparison with the burst benches
        if stop < nodes["time"][-1] - 1e-9:
            after, after_places = stress_figures(listings, nodes, stop, nodes["time"][-1])
            values.update({f"after_{name}": value for name, value in after.items()})
            places.update({f"after_{name}": place for name, place in after_places.items()})
    except (RawError, wf.MeasureError, KeyError) as error:
        print(f"error: {folder}: {error}", file=sys.stderr)
        return 1
    report(values, places, notes)
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    mode = arguments[0] if arguments and arguments[0] in ("gates", "junctions") else ""
    arguments = arguments[1:] if mode else arguments
    options = {"gates": mode == "gates", "junctions": mode == "junctions"}
    if arguments:
        raise SystemExit(main(Path(arguments[0]), **options))
    if not os.environ.get("SIGNOFF_DIR"):
        print("error: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        raise SystemExit(1)
    raise SystemExit(main(Path(os.environ["SIGNOFF_DIR"]), **options))
