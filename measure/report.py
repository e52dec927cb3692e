import os
import sys
from pathlib import Path

import numpy as np

from . import stress
from .raw import RawError, read
from .waveform import MeasureError


def run(raw_name, figures, with_stress=False, extra=None, spans=None):
    """Post-script entry: read RAW_NAME from the run folder (or the folder given on the
    command line), print each figure as 'name = value', exit 1 on any failure.

    With with_stress, the device listings and the record of every node (devices.txt, deck.txt
    and stress.raw) add the largest stress of each device class and the largest voltage across
    each kit capacitor class, with the device that gives it, and extra(record of every node)
    adds figures of its own. spans(record) gives {prefix: (start, stop)}, spans of the record
    whose stress and capacitor figures are printed again under that prefix."""
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    else:
        name = os.environ.get("SIGNOFF_DIR")
        if not name:
            print("error: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
            return 1
        folder = Path(name)
    try:
        data = read(folder / raw_name)
        results = figures(data)
        places = {}
        if with_stress:
            nodes = read(folder / "stress.raw")
            listings = stress.read_listings(folder)
            values, places = stress.record_figures(listings, nodes)
            results.update(values)
            if extra is not None:
                results.update(extra(nodes))
            for prefix, (start, stop) in (spans(data) if spans is not None else {}).items():
                values, where = stress.record_figures(listings, stress.span(nodes, start, stop))
                results.update({prefix + name: value for name, value in values.items()})
                places.update({prefix + name: place for name, place in where.items()})
    except (RawError, MeasureError, KeyError) as error:
        print(f"error: {folder}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for name, place in places.items():
        print(f"worst of {name}: {place}")
    return 0


def vector(data, name):
    try:
        value = data[name]
    except KeyError:
        raise MeasureError(f"the raw file has no vector {name}") from None
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"vector {name} holds NaN or infinity")
    return value
