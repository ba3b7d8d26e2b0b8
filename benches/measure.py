#!/usr/bin/env python3
"""Figures that the bench decks leave as data files in the run folder."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    """A readable record that does not prove its final value."""


def load(path, columns):
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such data file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def worst_dnl(codes, currents):
    """Largest |DNL| in LSB over every channel; currents has one column a channel."""
    order = np.argsort(codes)
    codes = codes[order]
    currents = currents[order]
    if not np.array_equal(codes, np.arange(32)):
        raise MeasureError("dnl needs codes 0 to 31 exactly once")
    worst = 0.0
    for channel in currents.T:
        lsb = (channel[-1] - channel[0]) / 31
        if lsb <= 0:
            raise MeasureError("channel full scale is not above zero scale")
        dnl = np.diff(channel) / lsb - 1
        worst = max(worst, float(np.max(np.abs(dnl))))
    return worst


def tap_deviation(first, last):
    """Tap-to-tap deviation in percent, whose sigma over samples is the single-tap sigma."""
    mean = (first + last) / 2
    if mean <= 0:
        raise MeasureError("tap currents must be positive")
    return 100 * (first - last) / (math.sqrt(2) * mean)


def flat_window(code):
    """Length in s of the record end that must be flat, 100 us at code 16 and longer at lower codes."""
    if not code or code < 1:
        raise MeasureError(f"code {code} gives no window")
    return 100e-6 * 16 / code


def end_value(time, signal, window, flatness=0.005):
    """The record's last value, once its last window is shown to move by less than flatness of it."""
    if time[-1] - time[0] < window:
        raise MeasureError(f"the record is shorter than its {window * 1e6:.6g} us end window")
    tail = signal[time >= time[-1] - window]
    final = signal[-1]
    if final == 0:
        raise MeasureError("final value is zero, so no band can be set")
    movement = (np.max(tail) - np.min(tail)) / abs(final)
    if movement >= flatness:
        raise NotSettled(f"the last {window * 1e6:.6g} us of the record move by {100 * movement:.3g}%, so it has not settled")
    return float(final)


def settle_time(time, signal, start, final=None, window=None, band=0.05):
    """Time after start at which signal last enters its band around the final value.

    The final value is given (from a static run) or taken from a flat record end of the given window."""
    if final is None:
        if window is None:
            raise MeasureError("settling needs a given final value or an end window")
        final = end_value(time, signal, window)
    if final == 0:
        raise MeasureError("final value is zero, so no band can be set")
    outside = np.abs(signal - final) > band * abs(final)
    if outside[-1]:
        raise NotSettled(f"the record ends at {signal[-1]:.6g}, outside {100 * band:g}% of the final value {final:.6g}")
    after = time >= start
    if not np.any(after):
        raise MeasureError("the record ends before the start time")
    if not np.any(outside & after):
        return 0.0
    last = np.nonzero(outside & after)[0][-1]
    return float(time[last + 1] - start)


def crossing(time, signal, level, rising=True, after=0.0):
    """First time after 'after' at which signal crosses level in the given direction."""
    above = signal >= level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settle_report(path, start, ready_level, finals=None, code=None):
    """Worst settling of the column currents and READY's margin over it, in us.

    The file holds time, READY and one column current a column. finals holds one final value a column,
    from a static run; without it the record end of each column must be flat over flat_window(code)."""
    data = load_any(path)
    time, ready = data[:, 0], data[:, 1]
    columns = data[:, 2:]
    if finals is None:
        window = flat_window(code)
        worst = max(settle_time(time, column, start, window=window) for column in columns.T)
    else:
        finals = np.atleast_1d(np.asarray(finals, dtype=float))
        if finals.shape != (columns.shape[1],):
            raise MeasureError(f"{finals.size} final values for {columns.shape[1]} columns")
        worst = max(settle_time(time, column, start, final=final) for column, final in zip(columns.T, finals))
    # READY may rise before the start time (during a supply ramp), which gives a negative margin
    ready_time = crossing(time, ready, ready_level, rising=True, after=time[0])
    return worst * 1e6, (ready_time - start - worst) * 1e6


def load_finals(path):
    """Final column currents from a static run, one value a column, on one line or several."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such final-value file")
    try:
        values = np.loadtxt(path, ndmin=1).ravel()
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: no usable final values")
    return values


def load_any(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such data file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] < 3:
        raise MeasureError(f"{path}: too few rows or columns ({data.shape})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def strip_wrdata(path):
    """wrdata repeats the time column before every vector; keep the first."""
    data = load_any(path)
    return np.column_stack([data[:, 0], data[:, 1::2]])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["dnl", "match", "settle"])
    parser.add_argument("file")
    parser.add_argument("--start", type=float, help="time the settling is counted from (s)")
    parser.add_argument("--ready-level", type=float, help="READY threshold (V)")
    parser.add_argument("--final", help="final column currents from a static run, in the run folder")
    parser.add_argument("--code", type=int, help="smallest channel code, which sets the flat end window")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / args.file
    try:
        if args.figure == "dnl":
            data = load(path, 5)
            print(f"worst_lsb = {worst_dnl(np.rint(data[:, 0]).astype(int), data[:, 1:]):.6g}")
        elif args.figure == "match":
            data = load(path, 8)
            print(f"tap_dev_pct = {tap_deviation(data[-1, 0], data[-1, 7]):.6g}")
        else:
            if args.start is None or args.ready_level is None:
                raise MeasureError("settle needs --start and --ready-level")
            if (args.final is None) == (args.code is None):
                raise MeasureError("settle needs either --final or --code")
            finals = load_finals(folder / args.final) if args.final else None
            data = strip_wrdata(path)
            temporary = path.with_suffix(".stripped")
            np.savetxt(temporary, data)
            try:
                settle, margin = settle_report(temporary, args.start, args.ready_level, finals, args.code)
            except NotSettled as error:
                # the record is readable but proves no final value, so the rows get no figure and fail,
                # while the deck's own figures from the same run still stand
                print(f"measure: no settling figures, {error}", file=sys.stderr)
                return 0
            print(f"settle_us = {settle:.6g}")
            print(f"ready_margin_us = {margin:.6g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
