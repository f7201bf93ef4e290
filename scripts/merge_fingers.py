#!/usr/bin/env python3
# ----------------------------------------------------------------------
# merge_fingers.py   one device per multi-finger transistor, extracted
# ----------------------------------------------------------------------
"""Magic extracts each finger of a drawn transistor as a device of its own,
which costs the whole-filter runs more than twice the time of the
schematic, where a transistor is one device of ng fingers. Parallel
fingers (same drain and source in either order, gate, bulk, model and
length) are merged back into one device of nf fingers, with the widths
and junction areas and perimeters summed. The switches, gated by the
clock phases, are kept finger by finger: their charge injection was
measured to move when two of them were merged, where the merged OTA left
it unchanged. The damped integrator's delayed phases p2d and p2db count
as clock phases."""

import argparse
import re
import sys
from pathlib import Path

CLOCKS = {"p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "p2d", "p2db"}
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
DUMMY_MODELS = MODELS | {"cap_cmim", "rppd"}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    """The netlist is not one that this script can merge safely."""


def value(text):
    match = re.fullmatch(r"([-+\d.eE]+)([a-z]?)", text)
    if not match or match.group(2) not in SCALE:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def dummy(fields):
    """True for a kit device whose terminals all lie on one net."""
    for index, field in enumerate(fields[1:], 1):
        if field in DUMMY_MODELS:
            return len(set(fields[1:index])) == 1
    return False


def merge(lines):
    """The lines of one extracted netlist, with its parallel non-switch
    fingers merged and its shorted dummies dropped, the count of
    transistors read, the count written, and the count of dummies dropped."""
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not handled")
    kept, groups, order, ends, dropped = [], {}, [], None, 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and dummy(fields):
            dropped += 1
            continue
        if len(fields) > 5 and fields[5] in MODELS:
            name, drain, gate, source, bulk, model = fields[:6]
            params = dict(item.split("=", 1) for item in fields[6:])
            if "l" not in params or "w" not in params or params.get("ng", "1") != "1" or "m" in params:
                raise MergeError(f"{name}: a finger needs w and l, and no ng or m of its own")
            key = (tuple(sorted((drain, source))), gate, bulk, model, params["l"])
            if gate in CLOCKS:
                key = (name,)
            if key not in groups:
                groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "l": params["l"],
                               "count": 0, **{item: 0.0 for item in SUMMED}}
                order.append(key)
                kept.append(None)
            group = groups[key]
            group["count"] += 1
            for item in SUMMED:
                group[item] += value(params.get(item, "0"))
            continue
        if line.startswith(".ends"):
            ends = len(kept)
        kept.append(line)
    if ends is None:
        raise MergeError("no .ends in the netlist")
    devices = []
    for key in order:
        group = groups[key]
        drain, gate, source, bulk = group["nets"]
        devices.append(f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} w={group['w'] * 1e6:.6g}u "
                       f"l={group['l']} ng={group['count']} ad={group['ad']:.6g} as={group['as']:.6g} "
                       f"pd={group['pd']:.6g} ps={group['ps']:.6g} pre_layout=0")
    body = [line for line in kept[:ends] if line is not None]
    return (body + devices + [line for line in kept[ends:] if line is not None],
            sum(g["count"] for g in groups.values()), len(devices), dropped)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    try:
        lines, fingers, devices, dropped = merge(args.source.read_text().splitlines())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {fingers} extracted transistors written as {devices}; {dropped} shorted dummies dropped")


if __name__ == "__main__":
    main()
