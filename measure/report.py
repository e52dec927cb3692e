import os
import sys
from pathlib import Path

from .raw import RawError, read
from .waveform import MeasureError


def run(raw_name, figures):
    """Post-script entry: read RAW_NAME from the run folder (or the path given on the
    command line), print each figure as 'name = value', exit 1 on any failure."""
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: SIGNOFF_DIR is not set and no raw file was given", file=sys.stderr)
            return 1
        path = Path(folder) / raw_name
    try:
        results = figures(read(path))
    except (RawError, MeasureError, KeyError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def vector(data, name):
    try:
        return data[name]
    except KeyError:
        raise MeasureError(f"the raw file has no vector {name}") from None
