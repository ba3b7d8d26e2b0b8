#!/usr/bin/env python3
"""Prints the simulator time of every bench run that signoff left under a build folder."""

import pathlib
import re
import sys

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def bench_times(root):
    rows = []
    for log in sorted(pathlib.Path(root).glob("*/spec/**/run.log")):
        parts = log.relative_to(root).parts
        config, bench, run = parts[0], parts[2], "/".join(parts[3:-1])
        found = PATTERN.findall(log.read_text(errors="replace"))
        rows.append((config, bench, run, float(found[-1]) if found else None))
    return rows


def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    if not root.is_dir():
        print(f"cputime: no build folder {root}", file=sys.stderr)
        return 1
    rows = bench_times(root)
    print(f"{'configuration':<16} {'bench':<10} {'run':<24} seconds")
    for config, bench, run, seconds in rows:
        text = f"{seconds:.1f}" if seconds is not None else "not recorded (the deck prints no rusage time, or the run did not finish)"
        print(f"{config:<16} {bench:<10} {run:<24} {text}")
    total = sum(seconds for *_, seconds in rows if seconds is not None)
    print(f"total simulator time {total:.0f} s over {len(rows)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
