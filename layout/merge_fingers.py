#!/usr/bin/env python3
"""Merge the fingers of each MOS in an extracted netlist: merge_fingers.py IN OUT.

Magic writes every finger of a multi-finger MOS as a device of its own. The kit's sg13_lv
subcircuits take the total width and ng, so the fingers of one device (same model, length, gate,
bulk and the same two channel nodes in either order) become one instance with their widths,
junction areas and perimeters summed and ng set to their count. Devices whose terminals are all
on one net (the layout's dummies) are dropped, as LVS drops them. Capacitors and everything else
pass through unchanged.
"""

import re
import sys

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_(?:lv|hv)_(?:nmos|pmos)) (.*)$")
UNIT = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNIT[match.group(2)]


def merge(lines):
    out, groups = [], {}
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if drain == gate == source == bulk:
            continue
        if params.get("ng", "1") != "1" or "m" in params:
            raise ValueError(f"{name}: a finger with ng or m is not expected from Magic")
        channel = tuple(sorted((drain, source)))
        key = (model, gate, bulk, channel, params["l"], params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            out.append(key)  # placeholder, filled in below
        group = groups[key]
        group["w"] += value(params["w"])
        group["ng"] += 1
        # the merged device has channel[0] as its drain and channel[1] as its source
        flipped = drain != channel[0]
        for side, other in (("as", "ad"), ("ps", "pd")):
            area = value(params.get(side, "0"))
            other_area = value(params.get(other, "0"))
            if flipped:
                area, other_area = other_area, area
            group[side] += area
            group[other] += other_area
    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, bulk, (drain, source), length, pre_layout = item
        group = groups[item]
        text = (f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u l={length} "
                f"ng={group['ng']} ad={group['ad'] * 1e12:.6g}p pd={group['pd'] * 1e6:.6g}u "
                f"as={group['as'] * 1e12:.6g}p ps={group['ps'] * 1e6:.6g}u")
        if pre_layout is not None:
            text += f" pre_layout={pre_layout}"
        merged.append(text + "\n")
    return merged


def main(source, target):
    with open(source) as netlist:
        lines = netlist.readlines()
    if not any(MOS.match(line) for line in lines):
        sys.exit(f"{source}: no MOS found, so this is not an extracted netlist of the core")
    with open(target, "w") as netlist:
        netlist.writelines(merge(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py IN OUT")
    main(*sys.argv[1:])
