#!/usr/bin/env python3
"""Draws the datasheet's plots from the output of signoff sim runs."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


class PlotError(Exception):
    pass


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    return path


def taps(path):
    """Tap currents of the four channels at codes 0 to 31 from the dnl bench's table."""
    values = []
    for line in need(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            values.append(float(words[1]))
    if len(values) != 128:
        raise PlotError(f"{path} holds {len(values)} tap values, not 128")
    return np.array(values).reshape(4, 32)


def dnl(table):
    """DNL in LSB of each channel at codes 1 to 31."""
    lsb = (table[:, 31] - table[:, 0]) / 31
    if np.any(lsb <= 0):
        raise PlotError("a channel does not rise from code 0 to 31")
    return np.diff(table, axis=1) / lsb[:, None] - 1


def rows(path, name):
    """(where, value) of one row in a values.csv."""
    with need(path).open() as source:
        found = [(row["where"], float(row["value"])) for row in csv.DictReader(source) if row["row"] == name]
    if not found:
        raise PlotError(f"{path} has no row {name}")
    return found


def wake(path, out):
    data = np.loadtxt(need(path))
    time = data[:, 0] * 1e6
    ready = data[:, 1]
    columns = data[:, 3::2] * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(time, columns, linewidth=0.6)
    # the zero-state start charges every node at once, so the first microseconds are left off the scale
    axis.set_ylim(0, 1.5 * columns[-1].max())
    axis.set_xlabel("time (us), PD falls at 30 us")
    axis.set_ylabel("pixel current of each column (nA)")
    twin = axis.twinx()
    twin.plot(time, ready, color="black", linewidth=1.2, label="READY")
    twin.set_ylabel("READY (V)")
    twin.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def transfer(path, out):
    table = taps(path)
    steps = dnl(table)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    codes = np.arange(32)
    for name, channel in zip(("X", "Y", "PW", "HYS"), table):
        upper.plot(codes, channel * 1e9, marker=".", label=name)
    upper.set_ylabel("tap current (nA)")
    upper.legend()
    for name, channel in zip(("X", "Y", "PW", "HYS"), steps):
        lower.plot(codes[1:], channel, marker=".", label=name)
    lower.axhline(0.5, color="grey", linestyle="--")
    lower.axhline(-0.5, color="grey", linestyle="--")
    lower.set_xlabel("code")
    lower.set_ylabel("DNL (LSB)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def delay(corners_path, temperature_path, out):
    corners = rows(corners_path, "delay_spread")
    sweep = rows(temperature_path, "delay_spread")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2))
    left.bar([where for where, _ in corners], [value for _, value in corners])
    left.axhline(65.65, color="grey", linestyle="--")
    left.axhline(133.65, color="grey", linestyle="--")
    left.set_ylabel("replica delay at code 16 (us)")
    temperatures = [float(where.split("temp=")[1].split()[0].rstrip(",")) for where, _ in sweep]
    right.plot(temperatures, [value for _, value in sweep], marker="o")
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
    try:
        wake(runs / "tt/spec/wake/tt/wake.dat", out / "wake.png")
        transfer(runs / "tt/spec/dnl/tt/dnl_taps.txt", out / "dac.png")
        delay(runs / "corners/spec/values.csv", runs / "temperature/spec/values.csv", out / "delay.png")
    except (PlotError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
