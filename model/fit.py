import math
import re

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq, least_squares

from measure import waveform as wf
from measure.waveform import MeasureError

from . import decks

SWITCHES = ("a_hi", "a_lo", "b_hi", "b_lo")
BODY_BIASED = ("a_lo", "b_hi")   # switches whose source leaves the body's rail
EDGES = (("a", True), ("a", False), ("b", True), ("b", False))
EDGE_NAMES = {("a", True): "outa_rise", ("a", False): "outa_fall", ("b", True): "outb_rise", ("b", False): "outb_fall"}
SLEW_WINDOW_S = 40e-9    # an edge ends this long after its make at most
SOFTPLUS_V = 0.05        # as in the model's channel
MIN_DELAY_S = 0.05e-9
CHANNEL_TOLERANCE = 0.15   # largest miss of an on-resistance by the channel fit
KNEE_LIMITS = (0.01, 10.0)  # gate driver knee, share of the swing: a ramp to an exponential
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def values(text):
    """Every 'name = number' line of an ngspice log."""
    result = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                result[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasureError(f"garbled value in line '{line.strip()}'") from None
    return result


def need(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"no value {name}") from None


# SWITCHES
def softplus(x):
    return SOFTPLUS_V * np.logaddexp(0.0, np.asarray(x) / SOFTPLUS_V)


def conductance(k, vt, theta, gamma, vgs, vsb):
    vov = softplus(np.asarray(vgs) - vt - gamma * np.asarray(vsb))
    return k * vov / (1 + theta * vov)


def channel(vgs, vsb, resistance):
    """k, vt, theta and gamma of the model's channel from on-resistances over the gate drive.
    gamma is 0 unless some run has a source-body voltage."""
    vgs = np.asarray(vgs, dtype=float)
    vsb = np.asarray(vsb, dtype=float)
    target = 1 / np.asarray(resistance, dtype=float)
    if vgs.size < 3 or vsb.shape != vgs.shape or np.any(target <= 0) or not np.all(np.isfinite(target)):
        raise MeasureError(f"on-resistances {resistance} do not give a channel")
    biased = np.max(np.abs(vsb)) > 0.1
    start = [target[0] / vgs[0], 0.3 * np.min(vgs), 0.1] + ([0.1] if biased else [])
    lower = [1e-6, 0.0, 0.0] + ([0.0] if biased else [])
    upper = [100.0, np.min(vgs), 10.0] + ([2.0] if biased else [])
    if vgs.size < len(start) + 1:
        raise MeasureError(f"{vgs.size} on-resistances for {len(start)} channel constants")

    def misfit(p):
        return conductance(*p[:3], p[3] if biased else 0.0, vgs, vsb) / target - 1

    solution = least_squares(misfit, start, bounds=(lower, upper))
    worst = float(np.max(np.abs(solution.fun)))
    if not solution.success or worst > CHANNEL_TOLERANCE:
        raise MeasureError(f"channel fit misses an on-resistance by {100 * worst:.1f} %")
    k, vt, theta = (float(value) for value in solution.x[:3])
    return k, vt, theta, float(solution.x[3]) if biased else 0.0, 100 * worst


def switch_constants(table):
    """The switches' constants, and the worst miss of each channel fit in %."""
    constants = {}
    misfits = {}
    for name in SWITCHES:
        vgs, vsb, resistance = [], [], []
        for label, run in decks.SWITCH_RUNS.items():
            if run[0] != name:
                continue
            for index in range(len(run[-1])):
                vgs.append(need(table, f"vgs_{label}_{index}"))
                vsb.append(need(table, f"vsb_{label}_{index}"))
                resistance.append(need(table, f"r_{label}_{index}"))
        k, vt, theta, gamma, misfit = channel(vgs, vsb, resistance)
        constants.update({f"k_{name}": k, f"vt_{name}": vt, f"theta_{name}": theta})
        misfits[f"channel_misfit_{name}"] = misfit
        if name in BODY_BIASED:
            constants[f"gamma_{name}"] = gamma
    for name in SWITCHES:
        constants[f"cgd_{name}"] = need(table, f"cgd_{name}")
        constants[f"cg_{name}"] = need(table, f"c_off_{name}") - constants[f"cgd_{name}"]
        constants[f"cch_{name}"] = need(table, f"c_on_{name}") - need(table, f"c_off_{name}")
    # The model puts each gate-drain capacitance between gate and out, so it is taken out
    # of the gate's and the output's capacitance.
    for side in ("a", "b"):
        constants[f"r_bleed_{side}"] = need(table, f"r_bleed_{side}")
        constants[f"c_sw_{side}"] = (need(table, f"c_sw_{side}") - constants[f"cgd_{side}_hi"]
                                     - constants[f"cgd_{side}_lo"])
    return constants, misfits


def on_resistances(table):
    return {f"r_on_{name}": need(table, f"r_{name}_0") for name in SWITCHES}


# SHIFTERS
def gate_edge(time, gate, low, high, rising, start):
    """50 % time, 10 to 90 % time and the share of it spent from 10 to 50 % of a gate edge after start."""
    stop = start + SLEW_WINDOW_S
    swing = high - low
    if rising:
        first = wf.crossing(time, gate, low + 0.1 * swing, True, start, stop)
        last = wf.crossing(time, gate, low + 0.9 * swing, True, first, stop)
    else:
        first = wf.crossing(time, gate, low + 0.9 * swing, False, start, stop)
        last = wf.crossing(time, gate, low + 0.1 * swing, False, first, stop)
    middle = wf.crossing(time, gate, low + 0.5 * swing, rising, first, last)
    return middle, last - first, (middle - first) / (last - first)


def charge(time, current, start, stop):
    """Charge over start to stop above the current's value at start."""
    return wf.energy(time, current - wf.value_at(time, current, start), start, stop)


def gate_drive(parameters):
    """Gate-source voltage of each switch with its gate on the on rail and on the off rail, and
    its source-body voltage, with out on the rail that the switch connects it to."""
    d7, d4, v5, v2 = (parameters[name] for name in ("d7", "d4", "v5", "v2"))
    return {"a_hi": (d4, 0.0, 0.0), "a_lo": (d4 - d7, -d7, d7), "b_hi": (v5 - v2, -v2, v2), "b_lo": (v5, 0.0, 0.0)}


def driver(delay, edge, share, swing, capacitance, samples=4000):
    """Delay stage time constant, driver current and knee voltage that give a delay from the
    command to the gate's 50 %, a 10 to 90 % edge, and that share of it from 10 to 50 %,
    for a gate of capacitance(x) at a distance x from the rail that the driver pulls to."""
    x = np.linspace(0.0, swing, samples + 1)[1:]
    load = capacitance(x)

    def time(knee, first, second):
        # gate time in units of 1 / i from first to second share of the swing left
        span = (x <= first * swing) & (x >= second * swing)
        return trapezoid(load[span] / np.tanh(x[span] / (knee * swing)), x[span])

    def shape(knee):
        return time(knee, 0.9, 0.5) / time(knee, 0.9, 0.1) - share

    low, high = KNEE_LIMITS
    if shape(low) <= 0:
        knee = low
    elif shape(high) >= 0:
        knee = high
    else:
        knee = brentq(shape, low, high, xtol=1e-4)
    current = time(knee, 0.9, 0.1) / edge
    to_middle = time(knee, 1.0, 0.5) / current
    return max(MIN_DELAY_S, (delay - to_middle) / math.log(2)), current, knee * swing


def shifter_constants(data, parameters, switches):
    """Delays, gate drivers, pulse charge and bias current from the shifter run, with the
    switches' own constants. The gate's fixed capacitance takes what the shifter's rail gives
    on a make beyond the switch's own gate charge (wiring, the buffer's own load, crowbar)."""
    time = data["time"]
    vdd = parameters["vdd"]
    v9 = parameters["v9"]
    v4 = v9 - parameters["d4"]
    v5 = parameters["v5"]
    times = decks.SHIFTER_TIMES
    runs = {
        # edge: (command edge, command, command rising, gate, rail that the make charges)
        "a_hi_make": ("a_hi_set", "v(seq_set_hi)", True, "v(gate_a_hi)", "i(vv4)"),
        "a_hi_break": ("a_hi_clr", "v(seq_clr_hi)", True, "v(gate_a_hi)", None),
        "a_lo_break": ("a_lo_clr", "v(seq_clr_lo)", True, "v(gate_a_lo)", None),
        "a_lo_make": ("a_lo_set", "v(seq_set_lo)", True, "v(gate_a_lo)", "i(vv4)"),
        "b_hi_make": ("b_hi_make", "v(seq_in_b_hi)", True, "v(gate_b_hi)", "i(vv5)"),
        "b_hi_break": ("b_hi_break", "v(seq_in_b_hi)", False, "v(gate_b_hi)", None),
        "b_lo_break": ("b_lo_break", "v(seq_in_b_lo)", False, "v(gate_b_lo)", None),
        "b_lo_make": ("b_lo_make", "v(seq_in_b_lo)", True, "v(gate_b_lo)", "i(vv5)"),
    }
    constants = {}
    timing = {}
    capacitance = {}
    swings = {}
    for edge, (event, command, command_rising, gate, rail) in runs.items():
        at = times[event]
        switch, action = edge.rsplit("_", 1)
        top = edge.startswith("a_")
        low, high = (v4, v9) if top else (0.0, v5)
        # top gates fall to make their PMOS, bottom gates rise to make their NMOS
        rising = (action == "make") != top
        start = wf.crossing(time, data[command], 0.5 * vdd, command_rising, at - 1e-9, at + 2e-9)
        middle, span, share = gate_edge(time, data[gate], low, high, rising, start)
        timing[f"delay_{edge}"] = middle - start
        timing[f"edge_{edge}"] = span
        timing[f"share_{edge}"] = share
        swings[switch] = high - low
        if rail is not None:
            sunk = charge(time, data[rail], at - 1e-9, at + 30e-9)
            capacitance[switch] = abs(sunk) / (high - low)
    drives = gate_drive(parameters)
    for switch in SWITCHES:
        on, off, vsb = drives[switch]
        vt = switches[f"vt_{switch}"] + switches.get(f"gamma_{switch}", 0.0) * vsb
        cch = switches[f"cch_{switch}"]
        fixed = switches[f"cgd_{switch}"]
        measured = capacitance[switch] * swings[switch]
        channel_charge = cch * float(softplus(on - vt) - softplus(off - vt))
        cg = max(switches[f"cg_{switch}"], (measured - channel_charge) / swings[switch] - fixed)
        constants[f"cg_{switch}"] = cg
        timing[f"charge_{switch}"] = measured

        def load(vgs):
            return cg + fixed + cch / (1 + np.exp(-(vgs - vt) / SOFTPLUS_V))

        for action in ("make", "break"):
            edge = f"{switch}_{action}"
            vgs = (lambda x: on - x) if action == "make" else (lambda x: off + x)
            constants[f"td_{edge}"], constants[f"i_{edge}"], constants[f"vk_{edge}"] = driver(
                timing[f"delay_{edge}"], timing[f"edge_{edge}"], timing[f"share_{edge}"], swings[switch],
                lambda x: load(vgs(x)))

    pulses = [charge(time, data["i(vground_top)"], times[name] - 1e-9, times[name] + decks.PULSE_S + 10e-9)
              for name in ("a_hi_set", "a_hi_clr", "a_lo_clr", "a_lo_set")]
    constants["q_pulse"] = abs(float(np.mean(pulses)))
    constants["i_bias"] = abs(wf.mean_over(time, data["i(vbias)"], time[-1] - 20e-9, time[-1]))
    return constants, timing


# DECOUPLING
CAPACITORS = {"c_v9_v7": "xc_v9_v7", "c_v7_v4": "xc_v7_v4", "c_v4": "xc_v4", "c_v5_v2": "xc_v5_v2",
              "c_v2": "xc_v2", "c_v5": "xc_v5", "c_vdd": "xc_vdd"}
MULTIPLIER = re.compile(r"\bm\s*=\s*(\d+)")
UNIT_CELLS = {"mim": re.compile(r"\ssky130_fd_pr__cap_mim_m3_[12]\s+W=30\s+L=30\s"),
              "vpp": re.compile(r"\ssky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield\s"),
              "mos": re.compile(r"\ssky130_fd_pr__nfet_g5v0d10v5\s+W=10\s+L=10\s+nf=1\s")}
FARADS = re.compile(r"^\S+\s+\S+\s+\S+\s+([0-9.]+)([pf])\s*$")


def decoupling(text, units):
    """Rail capacitors of ps_analog, from the multiples of the kit's MIM and VPP unit cells and
    of a 5 V MOS capacitor unit (units by class, in F), and its output wiring."""
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith("*")}
    constants = {}
    for name, instance in CAPACITORS.items():
        line = lines.get(instance) or ""
        match = MULTIPLIER.search(line)
        kinds = [kind for kind, cell in UNIT_CELLS.items() if cell.search(line)]
        if not match or len(kinds) != 1:
            raise MeasureError(f"ps_analog has no {instance} of a known unit cell with a multiplier")
        constants[name] = int(match[1]) * units[kinds[0]]
    match = FARADS.match(lines.get("cw_outa", ""))
    if not match:
        raise MeasureError("ps_analog has no cw_outa capacitor")
    constants["c_out"] = float(match[1]) * {"p": 1e-12, "f": 1e-15}[match[2]]
    return constants


# SLEW
def slews(data, edges, levels):
    """Slowest 10 to 90 % slew in V/ns of each kind of edge, by the names of EDGE_NAMES."""
    time = data["time"]
    found = {}
    for side, rising, broken, made in edges:
        low, high = levels[side]
        value = wf.slew(time, data[f"v(out{side})"], low, high, rising, broken, made + SLEW_WINDOW_S)
        name = EDGE_NAMES[(side, rising)]
        found[name] = min(found.get(name, math.inf), value)
    missing = [name for name in EDGE_NAMES.values() if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} edge in the burst")
    return found


def errors(model, transistors):
    """Error of each edge's slew in % of the transistors', and the worst of them."""
    result = {}
    for name in EDGE_NAMES.values():
        reference = transistors[name]
        if not reference > 0:
            raise MeasureError(f"transistor slew of {name} is {reference}")
        result[name] = abs(model[name] - reference) / reference * 100
    return result, wf.worst(result.values())
