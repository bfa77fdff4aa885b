"""Merge the parallel fingers of Magic's extracted netlist into one instance with nf each."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SystemExit(f"merge_fingers: cannot read {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def merge(text):
    groups = OrderedDict()
    lines = []
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = dict(item.split("=") for item in rest.split())
        # a finger and its mirror image share one device
        key = (min(drain, source), gate, max(drain, source), body, model, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            lines.append(key)
        group = groups[key]
        group["count"] += 1

        # a mirrored finger's drain junction sits on the group's source net
        mirrored = drain != group["nets"][0]
        for area, own in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
            group[area] += number(values[own if mirrored else area])

    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        group = groups[line]
        count, width = group["count"], number(line[6])
        out.append(f"{group['name']} {' '.join(group['nets'])} {line[4]} l={line[5]} w={width * count:g} "
                   f"nf={count} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.write_text(merge(source.read_text()))
