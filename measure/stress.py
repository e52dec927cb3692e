import re
from pathlib import Path

import numpy as np

from .waveform import MeasureError

# LIMITS BY DEVICE CLASS
HV_GATE_V = 5.5     # g5v0d10v5 gate to source and gate to body
HV_DRAIN_V = 10.5   # g5v0d10v5 drain to source and gate to drain
THIN_V = 1.98       # thin oxide, every terminal pair
MIM_V = 5.0         # MIM capacitor, between plates
VPP_V = 5.5         # VPP capacitor, between plates

_DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
_GROUND = {"0", "gnd"}
_CAPACITOR = re.compile(r"^\s*(\d+)\s*:\s*(c\.\S+)\s+(\S+)\s+(\S+)\s")
_SUBCKT = re.compile(r"^\s*(\d+)\s*:\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*(\d+)\s*:\s*\.ends\b", re.IGNORECASE)
CAPACITOR_CLASSES = (("sky130_fd_pr__cap_mim_m3_", "mim"), ("sky130_fd_pr__cap_vpp_", "vpp"))


def read_devices(path):
    """MOS devices of an ngspice expanded listing: [(name, class, (d, g, s, b))]."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no device listing")
    devices = []
    for line in path.read_text(errors="replace").splitlines():
        match = _DEVICE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        leaf = name.rsplit(".", 1)[-1]
        if "g5v0d10v5" in leaf:
            kind = "hv"
        elif "01v8" in leaf:
            kind = "thin"
        else:
            raise MeasureError(f"{name}: no stress limits for this device class")
        devices.append((name, kind, tuple(node.lower() for node in match.groups()[1:5])))
    if not devices:
        raise MeasureError(f"{path}: no MOS device in the listing")
    return devices


def _subckt_spans(path):
    """(first line, last line, name) of each subcircuit in an ngspice logical listing."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no deck listing")
    spans, opened = [], None
    for line in path.read_text(errors="replace").splitlines():
        start = _SUBCKT.match(line)
        if start:
            opened = (int(start.group(1)), start.group(2).lower())
            continue
        end = _ENDS.match(line)
        if end and opened is not None:
            spans.append((opened[0], int(end.group(1)), opened[1]))
            opened = None
    if not spans:
        raise MeasureError(f"{path}: no subcircuit in the deck listing")
    return spans


def read_capacitors(expanded, logical):
    """Kit capacitors of an ngspice expanded listing, classed by the kit subcircuit whose card
    made each of them, from the logical listing: [(name, class, (node, node))]. Capacitors of
    other origins (wiring, parasitics, the bench's own) are left out."""
    expanded = Path(expanded)
    if not expanded.is_file():
        raise MeasureError(f"{expanded}: no device listing")
    spans = _subckt_spans(logical)
    capacitors = []
    for line in expanded.read_text(errors="replace").splitlines():
        match = _CAPACITOR.match(line)
        if not match:
            continue
        number = int(match.group(1))
        owners = [name for first, last, name in spans if first < number < last]
        if not owners:
            continue
        for prefix, kind in CAPACITOR_CLASSES:
            if owners[0].startswith(prefix):
                nodes = (match.group(3).lower(), match.group(4).lower())
                capacitors.append((match.group(2).lower(), kind, nodes))
    return capacitors


def capacitor_figures(capacitors, data):
    """Largest voltage across a capacitor of each kit class, with the capacitor that gives it."""
    worst = {"mim_v": (0.0, ""), "vpp_v": (0.0, "")}
    for name, kind, (plus, minus) in capacitors:
        volts = np.abs(_node(data, plus) - _node(data, minus))
        value = float(np.max(volts))
        figure = f"{kind}_v"
        if value > worst[figure][0] or not worst[figure][1]:
            worst[figure] = (value, name)
    missing = [figure for figure, (_, place) in worst.items() if not place]
    if missing:
        raise MeasureError(f"the listing holds no capacitor for {', '.join(missing)}")
    return ({figure: value for figure, (value, _) in worst.items()},
            {figure: place for figure, (_, place) in worst.items()})


def _node(data, name):
    if name in _GROUND:
        return 0.0
    try:
        return data[f"v({name})"]
    except KeyError:
        raise MeasureError(f"the stress record has no node {name}") from None


def figures(devices, data):
    """Largest stress of each device class over the record, with the device that gives it."""

    worst = {"stress_hv_gate_v": (0.0, ""), "stress_hv_drain_v": (0.0, ""), "stress_thin_v": (0.0, "")}

    def keep(figure, value, device, pair):
        if value > worst[figure][0]:
            worst[figure] = (value, f"{device} {pair}")

    for name, kind, (drain, gate, source, body) in devices:
        volts = {"d": _node(data, drain), "g": _node(data, gate), "s": _node(data, source), "b": _node(data, body)}
        if kind == "hv":
            # Extraction names drain and source of a symmetric finger in either order, so the
            # source is taken as the lower terminal of an NMOS and the higher of a PMOS.
            low, high = np.minimum(volts["d"], volts["s"]), np.maximum(volts["d"], volts["s"])
            nmos = "nfet" in name.rsplit(".", 1)[-1]
            volts["s"], volts["d"] = (low, high) if nmos else (high, low)
            for pair, figure in (("gs", "stress_hv_gate_v"), ("gb", "stress_hv_gate_v"),
                                 ("ds", "stress_hv_drain_v"), ("gd", "stress_hv_drain_v")):
                keep(figure, float(np.max(np.abs(volts[pair[0]] - volts[pair[1]]))), name, pair)
        else:
            for pair in ("gs", "gd", "gb", "ds", "db", "sb"):
                keep("stress_thin_v", float(np.max(np.abs(volts[pair[0]] - volts[pair[1]]))), name, pair)

    if not any(kind == "hv" for _, kind, _ in devices) or not any(kind == "thin" for _, kind, _ in devices):
        raise MeasureError("the listing lacks a device class that the macro holds")
    values = {figure: value for figure, (value, _) in worst.items()}
    places = {figure: place for figure, (_, place) in worst.items()}
    return values, places


def read_listings(folder):
    """MOS devices and kit capacitors from the listings that a macro bench writes beside its
    record of every node: the expanded (devices.txt) and the logical one (deck.txt)."""
    folder = Path(folder)
    return read_devices(folder / "devices.txt"), read_capacitors(folder / "devices.txt", folder / "deck.txt")


def record_figures(listings, data):
    """Device stress and capacitor voltages of a record of every node, with their places."""
    devices, capacitors = listings
    values, places = figures(devices, data)
    capacitor_values, capacitor_places = capacitor_figures(capacitors, data)
    values.update(capacitor_values)
    places.update(capacitor_places)
    return values, places


def span(data, start, stop):
    """The part of a record from start to stop, both included."""
    time = data["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the stress record holds fewer than two samples from {start:.4g} to {stop:.4g} s")
    return {name: values[keep] for name, values in data.items()}
