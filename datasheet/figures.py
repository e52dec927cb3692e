import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import waveform as wf  # noqa: E402
from measure.raw import RawError, read  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class DatasheetError(Exception):
    """A run folder that lacks what a figure of the datasheet needs."""


def post_figures(path):
    """Figures that a bench's post script printed, as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


# WAKE-UP TIMING
WAKE_TRACES = [
    ("en", "v(en)"),
    ("clk", "v(clk)"),
    ("gclk", "v(gclk)"),
    ("wake latch", "v(wake)"),
    ("bias_en", "v(xana.bias_en)"),
    ("A_HI clear", "v(xana.a_hi_clr)"),
    ("A_LO set", "v(xana.a_lo_set)"),
    ("ready", "v(ready)"),
    ("fire", "v(fire)"),
]


def wake_events(data):
    """Times in seconds of the wake-up's events, from en rising to side A's first edge."""
    time = data["time"]
    vdd = float(np.max(data["v(en)"]))
    half = 0.5 * vdd
    enable = wf.crossing(time, data["v(en)"], half, True)
    events = {"en": enable}
    events["gclk"] = wf.crossing(time, data["v(gclk)"], half, True, start=enable)
    events["bias_en"] = wf.crossing(time, data["v(xana.bias_en)"], half, True, start=enable)
    events["refresh"] = wf.crossing(time, data["v(xana.a_hi_clr)"], half, True, start=enable)
    events["ready"] = wf.crossing(time, data["v(ready)"], half, True, start=enable)
    events["fire"] = wf.crossing(time, data["v(fire)"], half, True, start=enable)
    outa = data["v(outa)"]
    rest = float(outa[np.searchsorted(time, events["fire"])])
    events["first edge"] = wf.crossing(time, outa, rest + 1.0, True, start=events["fire"])
    return events


def wake_figure(raw_path, png_path, title):
    data = read(raw_path)
    events = wake_events(data)
    time = data["time"]
    start = events["en"] - 30e-9
    stop = events["first edge"] + 60e-9
    span = (time >= start) & (time <= stop)
    nanoseconds = (time[span] - events["en"]) * 1e9

    rows = len(WAKE_TRACES) + 1
    figure, axes = plt.subplots(rows, 1, figsize=(8, 0.55 * rows + 1.2), sharex=True)
    for axis, (label, name) in zip(axes, WAKE_TRACES):
        trace = data[name][span]
        axis.plot(nanoseconds, trace, linewidth=0.5 if "clk" in label else 1.0)
        axis.set_yticks([])
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
    axes[-1].plot(nanoseconds, data["v(outa)"][span], color="black")
    axes[-1].set_ylabel("outa", rotation=0, ha="right", va="center")
    axes[-1].set_yticks([7, 9])
    for name, at in events.items():
        if name == "en":
            continue
        for axis in axes:
            axis.axvline((at - events["en"]) * 1e9, color="grey", linewidth=0.5, linestyle=":")
        axes[0].annotate(name, ((at - events["en"]) * 1e9, 1.0), xycoords=("data", "axes fraction"),
                         rotation=60, fontsize=7, va="bottom")
    for axis in axes:
        axis.spines[["top", "right"]].set_visible(False)
    axes[-1].set_xlabel("time from en rising (ns)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)
    print_events(events)


def print_events(events):
    for name, at in events.items():
        print(f"{name.replace(' ', '_')}_ns = {(at - events['en']) * 1e9:.1f}")


# CORNER PLOTS
def corner_figure(spec_dir, png_path, title):
    spec_dir = Path(spec_dir)
    burst = {corner: post_figures(spec_dir / "burst" / corner / "post.log") for corner in CORNERS}
    # Every corner from the burst's sleep before en, with the sequencer in d_cosim, and ff_hot
    # also with the sequencer at transistor level
    with_logic = post_figures(spec_dir / "sleep" / "ff_hot" / "post.log")

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    positions = np.arange(len(CORNERS))
    edges = [("slew_a_rise_vns", "outa rise"), ("slew_a_fall_vns", "outa fall"),
             ("slew_b_rise_vns", "outb rise"), ("slew_b_fall_vns", "outb fall")]
    for name, label in edges:
        axes[0].plot(positions, [burst[corner][name] for corner in CORNERS], marker="o", label=label)
    axes[0].axhline(0.5, color="red", linewidth=0.8, label="limit")
    axes[0].axhline(0.8, color="orange", linewidth=0.8, linestyle="--", label="stretch")
    axes[0].set_ylabel("slew, 10 to 90 % (V/ns)")
    axes[0].set_ylim(bottom=0)
    axes[0].legend(fontsize=7, ncol=3, loc="lower center")

    rails = ["total", "vdd", "v9", "v7", "v4", "v5", "v2"]
    for rail in rails:
        values = [max(burst[corner][f"sleep_i_{rail}_ua"], 1e-6) for corner in CORNERS]
        axes[1].semilogy(positions, values, marker="o" if rail == "total" else ".",
                         linewidth=2 if rail == "total" else 0.8, label=rail)
    axes[1].semilogy([CORNERS.index("ff_hot")], [with_logic["i_total_ua"]], marker="*", markersize=10,
                     linestyle="none", color="black", label="total, logic included")
    axes[1].axhline(5, color="red", linewidth=0.8)
    axes[1].axhline(0.5, color="orange", linewidth=0.8, linestyle="--")
    axes[1].set_ylabel("sleep current (uA)")
    axes[1].legend(fontsize=7, ncol=4, loc="lower center")
    for axis in axes:
        axis.set_xticks(positions, CORNERS)
        axis.grid(True, alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


# ELECTRICAL TABLE
SOURCES = {
    "model": "model and extracted core",
    "sequencer": "RTL",
    "flow": "routed netlist",
    "bias": "schematic",
    "ls_bot": "schematic",
    "sleep": "extracted core, sequencer's kit cells",
    "sleep_flipped": "extracted core, sequencer's kit cells",
}


def load_rows(config_path):
    """Every [[spec]] row of a configuration and the files that it includes, paths from the project root."""
    config_path = Path(config_path)
    config = tomllib.loads(config_path.read_text())
    rows = list(config.get("spec", []))
    include = config.get("include")
    if include:
        rows = load_rows(Path(include)) + rows
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def read_values(values_path):
    values_path = Path(values_path)
    if not values_path.is_file():
        raise DatasheetError(f"{values_path}: no such file")
    values = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    if not values:
        raise DatasheetError(f"{values_path}: no values")
    return values


def row_source(bench):
    """What a bench's figure is simulated on."""
    if bench in SOURCES:
        return SOURCES[bench]
    return "extracted core"


def electrical_table(config_path, values_path, run_name):
    rows = load_rows(config_path)
    values = read_values(values_path)
    lines = [
        f"<!-- Written by datasheet/figures.py from {run_name}; do not edit by hand. -->",
        "",
        "| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | Least | Greatest | From |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    spread = []
    for row in rows:
        records = values.get(row["name"], [])
        by_corner = {record["where"]: float(record["value"]) for record in records if record["value"]}
        samples = [value for where, value in by_corner.items() if "sample" in where]
        bench = row["figure"].split(".")[0]
        source = row_source(bench)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if samples:
            spread.append((name, row.get("unit", ""), samples))
            continue
        cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "" for corner in CORNERS]
        numbers = list(by_corner.values())
        least = f"{min(numbers):.4g}" if numbers else "not measured"
        greatest = f"{max(numbers):.4g}" if numbers else ""
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {least} | {greatest} | {source} |")
    lines += ["", "| Mismatch row | Unit | Samples | Least | Mean | Greatest | Standard deviation |",
              "|---|---|---|---|---|---|---|"]
    for name, unit, samples in spread:
        array = np.array(samples)
        lines.append(f"| {name} | {unit} | {array.size} | {array.min():.5g} | {array.mean():.5g} | "
                     f"{array.max():.5g} | {array.std(ddof=1):.3g} |")
    return "\n".join(lines) + "\n"


# RAIL TABLE
RAILS = ["vdd", "v9", "v7", "v4", "v5", "v2"]


def rail_table(spec_dir):
    """Peak source and sink current of each rail at its bench feed, and its energy a frame, over the corners."""
    lines = ["| Rail | Peak sourced (mA), tt and greatest | Peak sunk (mA), tt and greatest "
             "| Energy a frame (nJ), tt and range |", "|---|---|---|---|"]
    records = {}
    for corner in CORNERS:
        folder = Path(spec_dir) / "burst" / corner
        data = read(folder / "burst.raw")
        figures = post_figures(folder / "post.log")
        for rail in RAILS:
            current = data[f"i(v{rail})"]
            records[rail, corner] = (np.max(-current) * 1e3, np.max(current) * 1e3, figures[f"energy_{rail}_nj"])
    for rail in RAILS:
        sourced, sunk, energy = (np.array([records[rail, corner][k] for corner in CORNERS]) for k in range(3))
        lines.append(f"| {rail} | {sourced[0]:.3g} ({sourced.max():.3g}) | {sunk[0]:.3g} ({sunk.max():.3g}) | "
                     f"{energy[0]:.3g} ({energy.min():.3g} to {energy.max():.3g}) |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.figures")
    commands = parser.add_subparsers(dest="command", required=True)
    wake = commands.add_parser("wake")
    wake.add_argument("raw")
    wake.add_argument("png")
    wake.add_argument("--title", default="wake-up at tt")
    events = commands.add_parser("events")
    events.add_argument("raw")
    corners = commands.add_parser("corners")
    corners.add_argument("spec_dir")
    corners.add_argument("png")
    corners.add_argument("--title", default="burst slew and sleep current against corner")
    table = commands.add_parser("table")
    table.add_argument("config")
    table.add_argument("spec_dir")
    table.add_argument("output")
    table.add_argument("--run", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "wake":
            wake_figure(arguments.raw, arguments.png, arguments.title)
        elif arguments.command == "events":
            print_events(wake_events(read(arguments.raw)))
        elif arguments.command == "corners":
            corner_figure(arguments.spec_dir, arguments.png, arguments.title)
        else:
            text = electrical_table(arguments.config, Path(arguments.spec_dir) / "values.csv", arguments.run)
            text += "\n" + rail_table(arguments.spec_dir)
            Path(arguments.output).write_text(text)
    except (DatasheetError, wf.MeasureError, RawError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
