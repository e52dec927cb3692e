import re
from pathlib import Path

import numpy as np

from .waveform import MeasureError

# LIMITS BY DEVICE CLASS
HV_GATE_V = 5.5     # g5v0d10v5 gate to source and gate to body
HV_DRAIN_V = 10.5   # g5v0d10v5 drain to source and gate to drain
THIN_V = 1.98       # thin oxide, every terminal pair

_DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
_GROUND = {"0", "gnd"}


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


def figures(devices, data):
    """Largest stress of each device class over the record, with the device that gives it."""

    def node(name):
        if name in _GROUND:
            return 0.0
        try:
            return data[f"v({name})"]
        except KeyError:
            raise MeasureError(f"the stress record has no node {name}") from None

    worst = {"stress_hv_gate_v": (0.0, ""), "stress_hv_drain_v": (0.0, ""), "stress_thin_v": (0.0, "")}

    def keep(figure, value, device, pair):
        if value > worst[figure][0]:
            worst[figure] = (value, f"{device} {pair}")

    for name, kind, (drain, gate, source, body) in devices:
        volts = {"d": node(drain), "g": node(gate), "s": node(source), "b": node(body)}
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
