import re
import sys
from collections import OrderedDict

# Magic extracts every finger as a device of its own. Fingers that share gate, body and
# both diffusion nets are one transistor, and ngspice runs several times faster on it.
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
AREAS = ("ad", "as", "pd", "ps")


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = dict(pair.split("=", 1) for pair in rest.split())
        if set(values) != {"w", "l", *AREAS}:
            raise SystemExit(f"{name}: parameters {sorted(values)} are not the ones merged here")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, body, ends, values["l"])
        flipped = drain != ends[0]
        group = groups.setdefault(key, {"name": name, "count": 0, "w": 0.0, **{area: 0.0 for area in AREAS}})
        group["count"] += 1
        group["w"] += float(values["w"])
        group["ad"] += float(values["as" if flipped else "ad"])
        group["as"] += float(values["ad" if flipped else "as"])
        group["pd"] += float(values["ps" if flipped else "pd"])
        group["ps"] += float(values["pd" if flipped else "ps"])
        if group["count"] == 1:
            kept.append(key)
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, body, (drain, source), length = item
        group = groups[item]
        out.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={group['w']:.6g} l={length} "
                   f"nf={group['count']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return out


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {source}\n")
        handle.write("\n".join(merge(lines)) + "\n")
