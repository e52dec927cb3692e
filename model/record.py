import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import sequence
from measure.raw import RawError, read
from measure.waveform import MeasureError, energy

from . import decks, fit, schedule
from .bench import CONSTANTS_FILE, OSDI, SimulationError, simulate

FRAME_S = 106.4e-6
FRAMES = 100
FIRST_BREAK_S = sequence.FIRST_BREAK * schedule.CLOCK_S   # enable to first break, as the macro wakes
SLEEP_CLOCKS = 5                                          # bias off after the last make
RAILS = {"vdd": "vvdd", "v9": "vv9", "v7": "vv7", "v4": "vv4", "v5": "vv5", "v2": "vv2"}
FOLDER = Path("build/model/record")


def run_constants(folder):
    """Fitted constants and corner parameters that the model bench left in its run folder."""
    folder = Path(folder)
    constants = fit.values((folder / CONSTANTS_FILE).read_text())
    parameters = {}
    for line in (folder / "header.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".param" and "=" in words[1]:
            name, value = words[1].split("=")
            parameters[name] = float(value)
    missing = [name for name in ("vdd", "v9", "d7", "d4", "v5", "v2") if name not in parameters]
    if missing or not constants:
        raise MeasureError(f"{folder}: no fitted constants or no corner parameters {missing}")
    return constants, parameters


def frames(count, high):
    """One PWL of each switch command and of bias_en over count frames, one burst in each."""
    commands = {}
    for frame in range(count):
        start = frame * FRAME_S
        burst = schedule.commands(start + FIRST_BREAK_S, high, levels=True)
        end = start + FIRST_BREAK_S + (schedule.LENGTH + SLEEP_CLOCKS) * schedule.CLOCK_S
        burst["bias_en"] = [(0.0, 0.0), (start, 0.0), (start + schedule.EDGE_S, high),
                            (end, high), (end + schedule.EDGE_S, 0.0)]
        for name, points in burst.items():
            commands.setdefault(name, [points[0]]).extend(point for point in points[1:] if point[0] > 0)
    return commands


def rail_energy(data, parameters, count):
    """Energy a frame and average power of each rail, the returned energy counted negative."""
    time = data["time"]
    volts = {"vdd": parameters["vdd"], "v9": parameters["v9"], "v7": parameters["v9"] - parameters["d7"],
             "v4": parameters["v9"] - parameters["d4"], "v5": parameters["v5"], "v2": parameters["v2"]}
    per_frame = {}
    for rail, source in RAILS.items():
        if f"i({source})" not in data:
            raise MeasureError(f"no i({source}) in the record")
        current = -data[f"i({source})"]
        per_frame[rail] = np.array([volts[rail] * energy(time, current, n * FRAME_S, (n + 1) * FRAME_S)
                                    for n in range(count)])
    return per_frame


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(run_folder, markdown, picture):
    try:
        constants, parameters = run_constants(run_folder)
        FOLDER.mkdir(parents=True, exist_ok=True)
        (FOLDER / ".spiceinit").write_text("set num_threads=1\n")
        deck = decks.model_burst(Path.cwd() / OSDI, Path.cwd(), parameters, constants, frames(FRAMES, parameters["vdd"]),
                                 FRAMES * FRAME_S, step=0.1e-9, maximum=1e-6,
                                 record=" ".join(f"i({source})" for source in RAILS.values()), raw="record.raw",
                                 title="plate-swing hundred-frame record on the model")
        simulate(FOLDER, "record", deck)
        per_frame = rail_energy(read(FOLDER / "record.raw"), parameters, FRAMES)
    except (SimulationError, RawError, MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = sum(per_frame.values())
    rows = [(rail, float(np.mean(values)), float(np.mean(values)) / FRAME_S) for rail, values in per_frame.items()]
    for rail, joules, watts in rows:
        print(f"energy_{rail}_nj = {joules * 1e9:.4g}")
        print(f"power_{rail}_uw = {watts * 1e6:.4g}")
    delivered = sum(max(0.0, joules) for _, joules, _ in rows)
    print(f"energy_frame_nj = {float(np.mean(total)) * 1e9:.4g}")
    print(f"energy_delivered_nj = {delivered * 1e9:.4g}")
    print(f"power_delivered_uw = {delivered / FRAME_S * 1e6:.4g}")
    print(f"frame_spread_pj = {(float(np.max(total)) - float(np.min(total))) * 1e12:.4g}")
    write_markdown(Path(markdown), rows, total, delivered)
    plot(Path(picture), per_frame, rows)
    return 0


def write_markdown(path, rows, total, delivered):
    lines = [
        "# Model power record",
        "",
        f"A record of {FRAMES} frames of {FRAME_S * 1e6:g} us, one 400 ns burst in each, run on the Verilog-A model with the "
        "constants that the model bench fits at tt. The switch commands and bias_en are one PWL with no clock. Each frame "
        "enables the bias, fires the burst at the clock where the macro would after its wake, and drops the bias "
        f"{SLEEP_CLOCKS} clocks after the last make. The rails come through the bench feeds and the transducer is the "
        "bench model.",
        "",
        "| Rail | Energy a frame (nJ) | Average power (uW) |",
        "|---|---|---|",
    ]
    lines += [f"| {rail} | {joules * 1e9:.3f} | {watts * 1e6:.2f} |" for rail, joules, watts in rows]
    lines += [
        f"| all, net | {float(np.mean(total)) * 1e9:.3f} | {float(np.mean(total)) / FRAME_S * 1e6:.2f} |",
        f"| all, returned energy not credited | {delivered * 1e9:.3f} | {delivered / FRAME_S * 1e6:.2f} |",
        "",
        f"The frames agree within {(float(np.max(total)) - float(np.min(total))) * 1e12:.2g} pJ. A negative entry is "
        "energy that the rail takes back. The model has no leakage and no logic, and its levels do not show the "
        "refresh pulses of the wake and sleep orders, so the figures leave out the sleep current, the sequencer and "
        "four shifter pulses a frame.",
        "",
        f"Made by `make power-record` at tt, commit {commit()}.",
        "",
        "![Power record](model_power_record.png)",
        "",
    ]
    path.write_text("\n".join(lines))


def plot(path, per_frame, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2))
    index = np.arange(1, FRAMES + 1)
    left.plot(index, sum(per_frame.values()) * 1e9, marker=".", linestyle="none")
    left.set_xlabel("frame")
    left.set_ylabel("net energy (nJ)")
    left.grid(True)
    right.bar([rail for rail, _, _ in rows], [watts * 1e6 for _, _, watts in rows])
    right.set_ylabel("average power (uW)")
    right.axhline(0, color="black", linewidth=0.5)
    right.grid(True, axis="y")
    figure.suptitle("Hundred-frame record on the model, tt")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m model.record RUN_FOLDER MARKDOWN PICTURE", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
