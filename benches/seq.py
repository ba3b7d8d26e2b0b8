#!/usr/bin/env python3
"""Runs the sequencer's self-checking testbench in Icarus on the RTL and on the gate netlist."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ("checks", "failures", "reset_unknowns")
LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def parse(text):
    """Figures that the testbench printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the testbench printed no " + ", ".join(missing))
    if found["checks"] <= 0:
        raise BenchError("the testbench made no check")
    return found


def run(view, sources, work):
    stdcell = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    image = work / f"seq_{view}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", "seq_tb", str(ROOT / "benches/seq_tb.sv"),
                       *map(str, sources), str(stdcell / "sg13g2_stdcell.v"), str(stdcell / "sg13g2_udp.v")]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the {view} view:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work / f"seq_{view}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on the {view} view")
    return parse(result.stdout)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq"))
    work.mkdir(parents=True, exist_ok=True)
    gates = ROOT / "build/rtl/seq.v"
    if not gates.is_file():
        raise BenchError("no gate netlist build/rtl/seq.v, run make rtl first")
    views = {"rtl": [ROOT / "rtl/seq.sv"], "gates": [gates]}
    totals = dict.fromkeys(FIGURES, 0)
    for view, sources in views.items():
        figures = run(view, sources, work)
        for name in FIGURES:
            totals[name] += figures[name]
            print(f"{name}_{view} = {figures[name]}")
    print(f"failures = {totals['failures']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"seq: {error}", file=sys.stderr)
        sys.exit(1)
