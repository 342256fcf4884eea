#!/usr/bin/env python3
"""Vertical eye opening of an NRZ waveform written by ngspice's wrdata."""

import argparse
import math
import sys

import numpy as np

POINTS_PER_UI = 64


class EyeError(Exception):
    pass


def read_columns(path):
    """Time and every signal of a wrdata file (time/value pairs, one row per line)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EyeError(f"cannot read {path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise EyeError(f"{path}:{number}: not a number row: {line[:60]!r}") from error
        if len(values) < 2 or len(values) % 2 or (rows and len(values) != len(rows[0])):
            raise EyeError(f"{path}:{number}: expected time/value pairs, {len(values)} columns")
        rows.append(values)

    if len(rows) < 2:
        raise EyeError(f"{path}: no waveform")
    data = np.array(rows)
    time, values = data[:, 0], data[:, 1::2]
    if not np.all(np.isfinite(data)):
        raise EyeError(f"{path}: waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise EyeError(f"{path}: time does not increase")
    return time, values


def read_wrdata(path, column=1):
    """Time and one signal of a wrdata file, counted from 1."""
    time, values = read_columns(path)
    if not 1 <= column <= values.shape[1]:
        raise EyeError(f"{path}: no signal {column}, only {values.shape[1]}")
    return time, values[:, column - 1]


def eye_height(time, value, ui, skip=0.0):
    """Largest vertical opening over the sampling phases of one unit interval.

    The waveform is resampled on a grid of POINTS_PER_UI points a unit interval
    from `skip` on and folded. At each phase the samples above the waveform's
    mean are the ones and the rest the zeros; the opening at that phase is the
    lowest one less the highest zero.
    """
    if not ui > 0:
        raise EyeError("unit interval must be positive")
    step = ui / POINTS_PER_UI
    start = time[0] + skip
    intervals = math.floor((time[-1] - start) / ui + 1e-9)
    if intervals < 8:
        raise EyeError(f"only {max(intervals, 0)} unit intervals after the skip; at least 8 are needed")

    grid = start + step * np.arange(intervals * POINTS_PER_UI)
    folded = np.interp(grid, time, value).reshape(intervals, POINTS_PER_UI)
    threshold = folded.mean()

    best = None
    for phase in range(POINTS_PER_UI):
        samples = folded[:, phase]
        ones = samples[samples > threshold]
        zeros = samples[samples <= threshold]
        if ones.size == 0 or zeros.size == 0:
            continue
        opening = ones.min() - zeros.max()
        if best is None or opening > best:
            best = opening
    if best is None:
        raise EyeError("no transitions: the waveform never crosses its mean")
    return float(best)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="file written by ngspice's wrdata")
    parser.add_argument("--ui", type=float, required=True, help="unit interval in seconds")
    parser.add_argument("--skip", type=float, default=0.0, help="settling time left out, in seconds")
    parser.add_argument("--column", type=int, default=1, help="which signal of the file, from 1")
    parser.add_argument("--name", default="eye_height_v", help="name of the printed figure")
    args = parser.parse_args(argv)

    try:
        time, value = read_wrdata(args.wrdata, args.column)
        height = eye_height(time, value, args.ui, args.skip)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {height:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
