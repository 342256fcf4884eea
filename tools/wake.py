#!/usr/bin/env python3
"""Wake-up time and tone gain of each burst in the wake bench's record.

The record holds v(out), v(in), v(en) and v(ready), written by ngspice's wrdata.
"""

import argparse
import sys

import numpy as np

from eye import EyeError, read_columns

SETTLED_WINDOWS = 5
# the first burst's figures, then those of a burst that follows a short power-down
PREFIXES = ("", "rewake_")
# the worst of each figure over named bursts
WORST = (("wake_max_ns", "wake_ns", max), ("ready_max_ns", "ready_ns", max),
         ("ready_margin_min_ns", "ready_margin_ns", min), ("tone_gain_min_db", "tone_gain_db", min))


class WakeError(Exception):
    pass


def crossing(time, value, level, rising, after=None):
    """First time `value` crosses `level` in the given direction, or None."""
    above = value > level
    edges = np.flatnonzero(above[1:] != above[:-1]) + 1
    for index in edges:
        if above[index] != rising:
            continue
        if after is not None and time[index] <= after:
            continue
        span = value[index] - value[index - 1]
        share = (level - value[index - 1]) / span if span else 0.0
        return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def window_swings(time, value, start, stop, period):
    """Peak-to-peak of `value` in each whole tone period from start to stop."""
    count = int(np.floor((stop - start) / period + 1e-9))
    swings = []
    for index in range(count):
        low, high = start + index * period, start + (index + 1) * period
        inside = value[(time >= low) & (time < high)]
        if inside.size < 4:
            raise WakeError(f"too few points in the window at {low * 1e9:.2f} ns")
        swings.append(inside.max() - inside.min())
    return np.array(swings)


def burst(time, out, inp, ready, period, t_en, t_off, logic):
    """Figures of one burst: en rising at t_en and falling at t_off."""
    t_ready = crossing(time, ready, logic, rising=True, after=t_en)
    if t_ready is None or t_ready >= t_off:
        raise WakeError(f"ready never asserts after en rises at {t_en * 1e9:.2f} ns")

    swings = window_swings(time, out, t_en, t_off, period)
    if swings.size < SETTLED_WINDOWS + 2:
        raise WakeError(f"en is high for too few tone periods after {t_en * 1e9:.2f} ns")
    final = np.median(swings[-SETTLED_WINDOWS:])
    if not final > 0:
        raise WakeError("no tone at the output")
    error_db = np.abs(20 * np.log10(np.maximum(swings, 1e-30) / final))
    outside = np.flatnonzero(error_db > 1.0)
    wake = 0.0 if outside.size == 0 else (outside[-1] + 1) * period

    first = int(np.ceil((t_ready - t_en) / period - 1e-9))
    after_ready = swings[first:]
    if after_ready.size == 0:
        raise WakeError("ready asserts too late to measure the tone gain")
    reference = window_swings(time, inp, t_en + first * period, t_off, period)
    gain = 20 * np.log10(after_ready.min() / np.median(reference))
    return {
        "wake_ns": wake * 1e9,
        "ready_ns": (t_ready - t_en) * 1e9,
        "ready_margin_ns": (t_ready - t_en - wake) * 1e9,
        "tone_gain_db": gain,
    }


def measure(time, out, inp, en, ready, tone):
    """Figures of every burst, in order; each is timed from its own rising en."""
    period = 1.0 / tone
    logic = 0.5 * max(en.max(), ready.max())
    bursts = []
    t_en = crossing(time, en, logic, rising=True)
    if t_en is None:
        raise WakeError("en never rises")
    while t_en is not None:
        t_off = crossing(time, en, logic, rising=False, after=t_en)
        bursts.append(burst(time, out, inp, ready, period, t_en, time[-1] if t_off is None else t_off, logic))
        t_en = None if t_off is None else crossing(time, en, logic, rising=True, after=t_off)
    return bursts


def worst(bursts):
    """The worst of each figure over every burst."""
    return {name: pick(figures[key] for figures in bursts) for name, key, pick in WORST}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="v(out) v(in) v(en) v(ready), written by wrdata")
    parser.add_argument("--tone", type=float, default=1e9, help="tone frequency in Hz")
    parser.add_argument("--bursts", help="comma-separated names of every burst in the record, in order "
                        "(an empty name prints that burst's figures unprefixed); the worst over them all "
                        "is printed under the names of WORST")
    args = parser.parse_args(argv)
    names = args.bursts.split(",") if args.bursts else None
    try:
        time, values = read_columns(args.wrdata)
        if values.shape[1] != 4:
            raise WakeError(f"{args.wrdata}: expected four signals, found {values.shape[1]}")
        bursts = measure(time, *values.T, args.tone)
        if names is not None and len(bursts) != len(names):
            raise WakeError(f"{len(bursts)} bursts in the record, {len(names)} named")
        if names is None and len(bursts) > len(PREFIXES):
            raise WakeError(f"{len(bursts)} bursts; the record may hold {len(PREFIXES)} at most")
    except (EyeError, WakeError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    prefixes = PREFIXES if names is None else [name + "_" if name else "" for name in names]
    for prefix, figures in zip(prefixes, bursts):
        for name, value in figures.items():
            print(f"{prefix}{name} = {value:.6g}")
    if names is not None:
        for name, value in worst(bursts).items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
