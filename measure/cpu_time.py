import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_\d+$")
COMMANDS = ("run.log.cmd", "command.log.cmd")  # what signoff writes first in a run folder


class RunFolderError(Exception):
    """A run folder whose span cannot be read."""


def span_s(folder):
    """Seconds from the first file of a run folder to its last. Every ngspice run is one thread,
    so this is about the run's CPU time on a machine that gives it a core."""
    folder = Path(folder)
    try:
        files = [path for path in folder.rglob("*") if path.is_file()]
        if not any((folder / name).is_file() for name in COMMANDS):
            raise RunFolderError(f"{folder}: no {' or '.join(COMMANDS)}, not a run folder")
        times = [path.stat().st_mtime for path in files]
    except OSError as error:
        raise RunFolderError(f"{folder}: {error}") from None
    if len(times) < 2:
        raise RunFolderError(f"{folder}: fewer than two files")
    return max(times) - min(times)


def table(spec):
    """{bench: {column: seconds}} of a signoff run's spec folder. The columns are the corners,
    and the mismatch samples of a corner add up in a column of their own."""
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise RunFolderError(f"{spec}: no bench folders")
    result = {}
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunFolderError(f"{bench}: no run folders")
        columns = result.setdefault(bench.name, {})
        for run in runs:
            sample = SAMPLE.match(run.name)
            column = f"{sample.group('corner')} samples" if sample else run.name
            columns[column] = columns.get(column, 0.0) + span_s(run)
    return result


def markdown(result):
    """The table in minutes, with each bench's total and the sum of all."""
    columns = sorted({name for values in result.values() for name in values},
                     key=lambda name: (name.endswith(" samples"), name != "tt", name))
    lines = ["| Bench | " + " | ".join(columns) + " | Total |", "|---" * (len(columns) + 2) + "|"]
    for bench, values in result.items():
        cells = [f"{values[name] / 60:.1f}" if name in values else "" for name in columns]
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(values.values()) / 60:.1f} |")
    total = sum(sum(values.values()) for values in result.values())
    lines.append("| All | " + " | ".join("" for _ in columns) + f" | {total / 60:.1f} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.cpu_time build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        print(markdown(table(Path(arguments[0]) / "spec")))
    except RunFolderError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
