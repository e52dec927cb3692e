import re
import sys
from pathlib import Path

from measure.raw import RawError, read

ORDERS = {
    0: "every rail together",
    1: "vdd first",
    2: "vdd last, clock held",
    3: "v9 leads",
    4: "v9 lags",
    5: "v7 leads",
    6: "v7 lags",
    7: "v4 leads",
    8: "v4 lags",
    9: "v5 leads",
    10: "v5 lags",
    11: "v2 leads",
    12: "v2 lags",
    13: "vdd last, clock running",
    14: "falling asleep, v9 first",
    15: "falling asleep, v9 last",
    16: "falling asleep, vdd first",
    17: "falling asleep, v5 first",
    18: "falling asleep, v2 first",
}
FALLING = 14         # this order and those after it are power-down orders
CORNERS = ("tt", "ss_cold", "ff_cold", "ff_hot")  # ff_hot only for the orders that stop elsewhere

# LIMITS
HV_GATE_V = 5.5
HV_DRAIN_V = 10.5
THIN_V = 1.98
MIM_V = 5.0          # between plates
VPP_V = 5.5
CROWBAR_UA = 10.0
JUNCTION_UA = 1.0    # forward conduction of any junction

JUNCTIONS = (("pw_dnw", "p-well to deep n-well"), ("dnw_sub", "deep n-well to substrate"),
             ("a_lo_nwell", "A_LO to n-well"), ("a_hi_nwell", "A_HI to n-well"))
_FIGURE = re.compile(r"^(\w+) = (\S+)$")
_PLACE = re.compile(r"^worst of (\w+): (\S+)(?: (\w+))?$")


def read_run(folder):
    """Figures, worst devices and notes that the post script printed, or None if it printed none."""
    logs = sorted(folder.glob("spec/sequencing/*/post.log"))
    if len(logs) != 1:
        return None
    values, places, notes = {}, {}, []
    for line in logs[0].read_text().splitlines():
        if match := _FIGURE.match(line):
            values[match.group(1)] = float(match.group(2))
        elif match := _PLACE.match(line):
            # A device's place carries its terminal pair, a capacitor's none.
            device = ".".join(match.group(2).split(".")[1:-1])
            places[match.group(1)] = f"{device} {match.group(3)}" if match.group(3) else device
        elif line.strip():
            notes.append(line.strip())
    return (values, places, notes) if values else None


def latch(value):
    return {0.0: "off", 1.0: "on"}.get(value, "between")


def judge(order, values, places):
    """Failed items of one run, in words."""
    failed = []
    # Limits that a rail's own value can just reach are given to the millivolt.
    for figure, limit, label, digits in (("stress_hv_gate_v", HV_GATE_V, "5 V gate", 2),
                                         ("stress_hv_drain_v", HV_DRAIN_V, "5 V drain", 2),
                                         ("stress_thin_v", THIN_V, "thin oxide", 3), ("mim_v", MIM_V, "MIM", 3),
                                         ("vpp_v", VPP_V, "VPP", 3)):
        if values[figure] > limit:
            failed.append(f"{label} {values[figure]:.{digits}f} V ({places.get(figure, '?')})")
    for side in ("a", "b"):
        if values[f"crowbar_{side}_ua"] > CROWBAR_UA:
            failed.append(f"crowbar side {side.upper()} {values[f'crowbar_{side}_ua']:.3g} uA")
    for name, label in JUNCTIONS:
        if values[f"{name}_forward_ua"] > JUNCTION_UA:
            failed.append(f"{label} {values[f'{name}_forward_ua']:.3g} uA")
    if order < FALLING and values.get("first_burst") != 1.0:
        failed.append("first burst wrong")
    return failed


def failure(folder):
    """Why a run gave no figures, from its signoff log beside the run folder."""
    log = folder.with_name(folder.name + ".log")
    text = log.read_text() if log.is_file() else ""
    if match := re.search(r"had not finished after (\d+) minutes", text):
        return f"ngspice had not finished after {match.group(1)} minutes"
    match = re.search(r"Timestep too small; time = (\S+),", text)
    if not match:
        return "run failed, no figures"
    reason = f"ngspice stopped at {float(match.group(1)) * 1e6:.4g} us, timestep too small"
    try:
        data = read(next(folder.glob("spec/sequencing/*/sequencing.raw")))
    except (StopIteration, RawError):
        return reason
    v9 = data["v(v9)"]
    return reason + f" (v4 - v9 {max(data['v(v4)'][-1] - v9[-1], 0.0):.2f} V, v7 - v9 {max(data['v(v7)'][-1] - v9[-1], 0.0):.2f} V)"


def small(value):
    return f"{value:.3g}" if value >= 1e-3 else "< 0.001"


def row(order, corner, folder):
    result = read_run(folder)
    if result is None:
        return f"| {order} | {ORDERS[order]} | {corner} | {failure(folder)} | | | | | | | | | | | | fail |"
    values, places, notes = result
    burst = "" if order >= FALLING else ("correct" if values.get("first_burst") == 1.0 else "wrong")
    if "wake_ns" in values:
        burst += f", {values['wake_ns']:.0f} ns"
    failed = judge(order, values, places)
    cells = [str(order), ORDERS[order], corner,
             f"{small(values['crowbar_a_ua'])}, {small(values['crowbar_b_ua'])}",
             f"{values['stress_hv_gate_v']:.2f}", f"{values['stress_hv_drain_v']:.2f}", f"{values['stress_thin_v']:.3f}",
             f"{values['mim_v']:.3f} ({places.get('mim_v', '?')})", f"{values['vpp_v']:.3f} ({places.get('vpp_v', '?')})",
             f"{latch(values['latch_a_hi_made'])}, {latch(values['latch_a_lo_made'])}"]
    cells += [small(values[f"{name}_forward_ua"]) for name, _ in JUNCTIONS]
    cells += [burst, "pass" if not failed else "fail: " + "; ".join(failed)]
    return "| " + " | ".join(cells) + " |"


def main(runs, output):
    runs = Path(runs)
    stamp = (runs / "stamp.txt").read_text().strip() if (runs / "stamp.txt").is_file() else "unknown commit and date"
    lines = [
        "Generated by sequencing/table.py from `make sequencing`. Do not edit.",
        "",
        f"Runs of {stamp}, bench sequencing, sequencer through d_cosim.",
        "",
        "| Order | Rails | Corner | Crowbar A, B (uA) | 5 V gate (V) | 5 V drain (V) | Thin oxide (V) | MIM (V) | VPP (V) "
        "| A_HI, A_LO after the ramps "
        "| p-well to DNW (uA) | DNW to substrate (uA) | A_LO to n-well (uA) | A_HI to n-well (uA) | First burst | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for order in ORDERS:
            folder = runs / f"o{order}.{corner}"
            if folder.is_dir():
                lines.append(row(order, corner, folder))
    if len(lines) == 6:
        print(f"error: no runs under {runs}", file=sys.stderr)
        return 1
    Path(output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m sequencing.table RUNS OUTPUT", file=sys.stderr)
        raise SystemExit(2)
    raise SystemExit(main(sys.argv[1], sys.argv[2]))
