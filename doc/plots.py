#!/usr/bin/env python3
"""Draws the datasheet's plots from the output of signoff sim runs."""

import csv
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/silretinabias.limits.toml"
CHANNELS = ("X", "Y", "PW", "HYS")
CODES = 32


class PlotError(Exception):
    pass


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    return path


def taps(path):
    """Tap currents of the four channels at codes 0 to 31 from the dnl bench's table.

    ngspice prints the table against the sweep's scale, which is longer than the table, so rows past
    its end hold an index and a sweep point but no value."""
    values = []
    for line in need(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].isdigit() or len(words) == 2:
            continue
        if len(words) != 3 or int(words[0]) != len(values):
            raise PlotError(f"{path}: unexpected row '{line.strip()}'")
        try:
            values.append(float(words[2]))
        except ValueError as error:
            raise PlotError(f"{path}: unexpected row '{line.strip()}'") from error
    if len(values) != len(CHANNELS) * CODES:
        raise PlotError(f"{path} holds {len(values)} tap values, not {len(CHANNELS) * CODES}")
    table = np.array(values).reshape(len(CHANNELS), CODES)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not a number")
    return table


def dnl(table):
    """DNL in LSB of each channel (one row a channel) at codes 1 and up."""
    table = np.atleast_2d(table)
    if table.shape[1] < 2:
        raise PlotError("a channel needs at least two codes")
    lsb = (table[:, -1] - table[:, 0]) / (table.shape[1] - 1)
    if np.any(lsb <= 0):
        raise PlotError("a channel does not rise from its lowest code to its highest")
    return np.diff(table, axis=1) / lsb[:, None] - 1


def rows(path, name):
    """(where, value) of one row in a values.csv."""
    with need(path).open() as source:
        found = [(row["where"], float(row["value"])) for row in csv.DictReader(source) if row["row"] == name]
    if not found:
        raise PlotError(f"{path} has no row {name}")
    return found


def temperature(where):
    match = re.search(r"temp=(-?[\d.]+)", where)
    if not match:
        raise PlotError(f"no temperature in '{where}'")
    return float(match.group(1))


def locked():
    with LIMITS.open("rb") as source:
        return tomllib.load(source)


def limits(name):
    for spec in locked()["spec"]:
        if spec["name"] == name:
            return spec.get("min"), spec.get("max")
    raise PlotError(f"{LIMITS} has no row {name}")


def wake(path, out):
    data = np.loadtxt(need(path), ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 4:
        raise PlotError(f"{path} holds no wake record")
    time = data[:, 0] * 1e6
    ready = data[:, 1]

    # a run that stopped early still leaves its record, so READY must be high at its end
    if ready[-1] < 0.5:
        raise PlotError(f"{path}: READY is low at the end of the record")
    columns = data[:, 3::2] * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(time, columns, linewidth=0.6)

    # the zero-state start charges every node at once, so the first microseconds are left off the scale
    axis.set_ylim(0, 1.5 * columns[-1].max())
    axis.set_xlabel("time (us), PD falls at 30 us")
    axis.set_ylabel("current of a column's 127 pixels (nA)")
    twin = axis.twinx()
    twin.plot(time, ready, color="black", linewidth=1.2, label="READY")
    twin.set_ylabel("READY (V)")
    twin.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def transfer(path, values, out):
    # the table is written even when the sweep left the reference's law, which voids the dnl row
    rows(values, "dnl")
    table = taps(path)
    steps = dnl(table)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    codes = np.arange(CODES)
    for name, channel in zip(CHANNELS, table):
        upper.plot(codes, channel * 1e9, marker=".", label=name)
    upper.set_ylabel("tap current (nA)")
    upper.legend()
    for name, channel in zip(CHANNELS, steps):
        lower.plot(codes[1:], channel, marker=".", label=name)
    _, bound = limits("dnl")
    lower.axhline(bound, color="grey", linestyle="--")
    lower.axhline(-bound, color="grey", linestyle="--")
    lower.set_xlabel("code")
    lower.set_ylabel("DNL (LSB)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def delay(corners_path, temperature_path, out):
    corners = rows(corners_path, "delay_spread")
    expected = [corner["name"] for corner in locked()["corner"]]
    if sorted(where for where, _ in corners) != sorted(expected):
        raise PlotError(f"{corners_path} has delay_spread at {', '.join(where for where, _ in corners)}, "
                        f"not at {', '.join(expected)}")
    sweep = sorted((temperature(where), value) for where, value in rows(temperature_path, "delay_spread"))
    if len(sweep) < 2:
        raise PlotError(f"{temperature_path} has delay_spread at one temperature only")
    low, high = limits("delay_spread")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2), sharey=True)
    left.bar([where for where, _ in corners], [value for _, value in corners])
    left.axhline(low, color="grey", linestyle="--")
    left.axhline(high, color="grey", linestyle="--")
    left.set_ylabel("replica delay at X code 16 (us)")
    right.plot([temp for temp, _ in sweep], [value for _, value in sweep], marker="o")
    right.axhline(low, color="grey", linestyle="--")
    right.axhline(high, color="grey", linestyle="--")
    right.set_xlabel("temperature at tt, 1.2 V (C)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py RUNS OUT", file=sys.stderr)
        return 2
    runs = pathlib.Path(argv[1])
    out = pathlib.Path(argv[2])
    plots = [
        (wake, runs / "tt/spec/wake/tt/wake.dat", out / "wake.png"),
        (transfer, runs / "tt/spec/dnl/tt/dnl_taps.txt", runs / "tt/spec/values.csv", out / "dac.png"),
        (delay, runs / "corners/spec/values.csv", runs / "temperature/spec/values.csv", out / "delay.png"),
    ]

    # each plot is drawn on its own, and any that fails fails the run
    failed = 0
    for draw, *paths in plots:
        try:
            draw(*paths)
        except (PlotError, ValueError, KeyError) as error:
            print(f"plots: {draw.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
