#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each."""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")
GEOMETRY = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Lines of the netlist with every group of parallel MOS fingers of one size replaced by one device.

    Fingers are parallel when their gate, bulk and the pair of drain and source nets agree. The merged device
    carries m equal to the finger count and the mean junction geometry, so its total junction area and
    perimeter are those of the fingers. Resistors, capacitors and every other line pass unchanged."""
    groups = {}
    output = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5].startswith("sg13_lv_"):
            drain, gate, source, bulk, model = words[1:6]
            try:
                params = dict(word.split("=", 1) for word in words[6:])
            except ValueError:
                raise MergeError(f"unreadable device line: {line.strip()}") from None
            if "m" in params or any(name not in params for name in ("w", "l") + GEOMETRY):
                raise MergeError(f"device line without w, l and junction geometry, or with m: {line.strip()}")
            key = (model, tuple(sorted((drain, source))), gate, bulk, params["w"], params["l"],
                   params.get("pre_layout", "0"))
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append(params)
        else:
            output.append(line.rstrip("\n"))

    merged = []
    for index, item in enumerate(output):
        if isinstance(item, str):
            merged.append(item)
            continue
        model, (drain, source), gate, bulk, width, length, pre_layout = item
        fingers = groups[item]
        count = len(fingers)
        geometry = " ".join(f"{name}={sum(value(f[name]) for f in fingers) / count:.6g}" for name in GEOMETRY)
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} m={count} "
                      f"{geometry} pre_layout={pre_layout}")
    return merged


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            lines = merge(source.readlines())
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    if not any(line.startswith(".subckt") for line in lines):
        print(f"merge: {argv[1]} holds no subcircuit", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
