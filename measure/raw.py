from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, truncated or not understood."""


def read(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file.

    Names are lower case, as ngspice prints them (time, v(outa), i(vv9), ...).
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if line.startswith("Variables:"):
            count = _integer(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    count = _integer(header, "no. variables", path)
    points = _integer(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, header says {count}")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    if points < 2:
        raise RawError(f"{path}: {points} points")

    # A header that understates its points would leave the record cut short, so the data
    # must end where the header says, or where a further plot's header begins.
    if kind == "binary":
        expected = count * points * 8
        block = data[position:position + expected]
        if len(block) != expected:
            raise RawError(f"{path}: {len(block)} bytes of data, {expected} expected")
        if not _plot_ends(data[position + expected:]):
            raise RawError(f"{path}: data goes on past the {points} points that the header gives")
        values = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        values = _ascii_values(data[position:].decode("latin-1"), count, points, path)

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinity")
    result = {name: values[:, column].copy() for column, name in enumerate(names)}
    time = result.get("time")
    if time is None:
        raise RawError(f"{path}: no time vector, not a transient")
    if np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time runs backwards")
    return result


def _integer(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None


def _ascii_values(text, count, points, path):
    tokens = text.split()
    values = np.empty((points, count))
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            index += 1
            for column in range(count):
                values[point, column] = float(tokens[index].split(",")[0])
                index += 1
    except (IndexError, ValueError):
        raise RawError(f"{path}: ASCII data is cut short or garbled") from None
    if not _plot_ends(" ".join(tokens[index:index + 1]).encode()):
        raise RawError(f"{path}: data goes on past the {points} points that the header gives")
    return values


def _plot_ends(rest):
    return not rest.strip() or rest.lstrip().startswith(b"Title:")
