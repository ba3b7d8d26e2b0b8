import math
import re

from .delay import ModelError

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
PROBLEM = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|failed!|"
                     r"no such vector|undefined parameter|unable to open|transient op finished", re.I)


def problems(log):
    return [line.strip() for line in log.splitlines() if PROBLEM.search(line)]


def figures(log, names):
    """The named figures that a deck echoed as 'name = number', each exactly once."""
    trouble = problems(log)
    if trouble:
        raise ModelError(f"the simulation reports: {trouble[0]}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise ModelError(f"{name} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"{name} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is {match[2]}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("the simulation printed no " + ", ".join(missing))
    return found


def spectrum(text):
    """Frequency and density columns of a wrdata file."""
    frequency, density = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"line {number} of a noise spectrum is not numbers: {line.strip()}") from None
        if len(values) != 2:
            raise ModelError(f"line {number} of a noise spectrum has {len(values)} columns, not 2")
        frequency.append(values[0])
        density.append(values[1])
    if len(frequency) < 2:
        raise ModelError("the noise spectrum is empty")
    return frequency, density


def analysis_time(log):
    times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    return float(times[-1]) if times else None
