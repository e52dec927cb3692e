import re
import sys
from collections import Counter
from pathlib import Path

CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', re.MULTILINE)
LEAKAGE = re.compile(r"^\s*cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;", re.MULTILINE)
VOLTAGE = re.compile(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", re.MULTILINE)
UNIT = re.compile(r'^\s*leakage_power_unit\s*:\s*"([^"]+)"\s*;', re.MULTILINE)


class LeakageError(Exception):
    pass


def library(text):
    """Nominal voltage and each cell's cell_leakage_power in nW from a Liberty file's text."""
    unit = UNIT.search(text)
    if unit is None or unit.group(1) != "1nW":
        raise LeakageError(f"leakage_power_unit is {unit.group(1) if unit else 'missing'}, not 1nW")
    voltage = VOLTAGE.search(text)
    if voltage is None:
        raise LeakageError("the library has no nom_voltage")
    heads = list(CELL.finditer(text))
    leakage = {}
    for head, following in zip(heads, heads[1:] + [None]):
        body = text[head.end():following.start() if following else len(text)]
        value = LEAKAGE.search(body)
        if value is not None:
            leakage[head.group(1)] = float(value.group(1))
    return float(voltage.group(1)), leakage


def instances(spice_text):
    """Kit cells of a gate-level SPICE netlist, counted by name."""
    return Counter(line.split()[-1] for line in spice_text.splitlines()
                   if line[:1].lower() == "x" and "__" in line.split()[-1])


def total(liberty_text, spice_text):
    """Number of cells, their summed leakage in nW and the current at nominal voltage in uA."""
    voltage, leakage = library(liberty_text)
    cells = instances(spice_text)
    if not cells:
        raise LeakageError("the netlist has no kit cell")
    missing = sorted(set(cells) - set(leakage))
    if missing:
        raise LeakageError(f"no cell_leakage_power for {', '.join(missing)}")
    power = sum(leakage[name] * count for name, count in cells.items())
    return sum(cells.values()), power, power / voltage * 1e-3


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m flow.leakage LIBERTY NETLIST", file=sys.stderr)
        return 2
    try:
        cells, power, current = total(Path(arguments[0]).read_text(), Path(arguments[1]).read_text())
    except (OSError, LeakageError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cells = {cells}")
    print(f"liberty_leakage_nw = {power:.6g}")
    print(f"liberty_leakage_ua = {current:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
