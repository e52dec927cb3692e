import json
import math
import re
import sys
from pathlib import Path

RUN = Path("sky130hd") / "ps_seq" / "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}


class ReportError(Exception):
    """A flow report that is missing, incomplete or not understood."""


def locate(work):
    work = Path(work)
    return {
        "final": work / "logs" / RUN / "6_report.json",
        "route": work / "logs" / RUN / "5_2_route.json",
        "finish": work / "reports" / RUN / "6_finish.rpt",
        "sdc": work / "results" / RUN / "6_final.sdc",
    }


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: metric {key} is {value!r}, not a number")
    return float(value)


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: metric {key} is {value!r}, not a count")
    return int(value)


def check_corners(text, path):
    # The power report is written once for each corner that the session loaded.
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}\s*$", text, re.MULTILINE):
            raise ReportError(f"{path}: the final report does not time the {corner} corner")


def check_derates(text, path):
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate\s+-{edge}\s+([0-9.]+)\s*$", text, re.MULTILINE)
        if not found:
            raise ReportError(f"{path}: no {edge} derate")
        if any(abs(float(value) - factor) > 1e-6 for value in found):
            raise ReportError(f"{path}: {edge} derate {', '.join(found)}, not {factor}")


def figures(paths):
    final = read_metrics(paths["final"])
    route = read_metrics(paths["route"])
    check_corners(read_text(paths["finish"]), paths["finish"])
    check_derates(read_text(paths["sdc"]), paths["sdc"])

    drc = count(route, "detailedroute__route__drc_errors", paths["route"])
    antenna = count(route, "detailedroute__antenna__violating__nets", paths["route"])
    return {
        "setup_slack_ns": number(final, "finish__timing__setup__ws", paths["final"]),
        "hold_slack_ns": number(final, "finish__timing__hold__ws", paths["final"]),
        "violations": drc + antenna,
        "route_drc_errors": drc,
        "antenna_nets": antenna,
        "cells": count(final, "finish__design__instance__count__stdcell", paths["final"]),
    }


def main(arguments):
    work = arguments[0] if arguments else "build/flow"
    try:
        results = figures(locate(work))
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
