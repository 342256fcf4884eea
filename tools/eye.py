#!/usr/bin/env python3
"""Vertical eye opening of an NRZ waveform written by ngspice's wrdata, beside the input that was sent."""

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


def read_wrdata(path, *columns):
    """Time and the given signals of a wrdata file, counted from 1 (the first by default)."""
    time, values = read_columns(path)
    columns = columns or (1,)
    for column in columns:
        if not 1 <= column <= values.shape[1]:
            raise EyeError(f"{path}: no signal {column}, only {values.shape[1]}")
    return (time, *(values[:, column - 1] for column in columns))


def latency(output, reference, most):
    """Lag, in grid points, at which the output follows the reference best, and the
    output's polarity (+1 or -1)."""
    signal = output - output.mean()
    pattern = reference - reference.mean()
    span = len(pattern) - most
    scores = np.array([np.dot(signal[lag : lag + span], pattern[:span]) for lag in range(most + 1)])
    lag = int(np.argmax(np.abs(scores)))
    return lag, (1.0 if scores[lag] > 0 else -1.0)


def eye_height(time, value, reference, ui, skip=0.0, most_latency=10):
    """Largest vertical opening over the sampling phases of one unit interval.

    Both waveforms are resampled on a grid of POINTS_PER_UI points a unit interval from
    `skip` on. Each unit interval's bit is the one sent, read from the reference (the
    input, written beside the output) at the phase where it sits farthest from its mean.
    The output is aligned to it by the latency and polarity at which the two correlate
    best, up to `most_latency` unit intervals. At each phase the opening is the lowest
    one less the highest zero, which is negative for a closed eye.
    """
    if not ui > 0:
        raise EyeError("unit interval must be positive")
    step = ui / POINTS_PER_UI
    start = time[0] + skip
    intervals = math.floor((time[-1] - start) / ui + 1e-9) - most_latency - 1
    if intervals < 8:
        raise EyeError(
            f"only {max(intervals, 0)} unit intervals after the skip and the latency search; at least 8 are needed"
        )

    count = (intervals + most_latency + 1) * POINTS_PER_UI
    grid = start + step * np.arange(count)
    output = np.interp(grid, time, value)
    sent = np.interp(grid, time, reference)
    if np.ptp(output) <= 0:
        raise EyeError("no transitions: the output is flat")

    # the bits sent, read at the reference's centre phase
    folded = sent[: intervals * POINTS_PER_UI].reshape(intervals, POINTS_PER_UI)
    threshold = folded.mean()
    centre = int(np.argmax(np.abs(folded - threshold).mean(axis=0)))
    bits = folded[:, centre] > threshold
    if bits.all() or not bits.any():
        raise EyeError("no transitions: the reference never changes bit")

    # each bit's unit interval starts half an interval before its centre
    first = centre - POINTS_PER_UI // 2
    if first < 0:
        first += POINTS_PER_UI
        bits = bits[1:]
    bits = bits[:-1]

    lag, polarity = latency(output, sent, most_latency * POINTS_PER_UI)
    begin = first + lag
    aligned = polarity * output[begin : begin + bits.size * POINTS_PER_UI].reshape(bits.size, POINTS_PER_UI)
    openings = aligned[bits].min(axis=0) - aligned[~bits].max(axis=0)
    return float(openings.max())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="file written by ngspice's wrdata")
    parser.add_argument("--ui", type=float, required=True, help="unit interval in seconds")
    parser.add_argument("--skip", type=float, default=0.0, help="settling time left out, in seconds")
    parser.add_argument("--column", type=int, default=1, help="which signal of the file is the output, from 1")
    parser.add_argument("--reference", type=int, default=2, help="which signal is the input that was sent, from 1")
    parser.add_argument("--name", default="eye_height_v", help="name of the printed figure")
    args = parser.parse_args(argv)

    try:
        time, value, reference = read_wrdata(args.wrdata, args.column, args.reference)
        height = eye_height(time, value, reference, args.ui, args.skip)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {height:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
