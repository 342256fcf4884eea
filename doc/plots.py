#!/usr/bin/env python3
"""Draws the datasheet's curves from the records of a sign-off run of signoff/pulda.toml."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
UI = 25e-12
SKIP = 3.2e-9


class PlotError(Exception):
    pass


def record(runs, bench, corner, name, signals):
    """Time or frequency and each signal of a wrdata record, which must be whole."""
    path = os.path.join(runs, bench, corner, name)
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * signals or data.shape[0] < 10:
        raise PlotError(f"{path}: expected {signals} signals on at least 10 rows")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(signals)]


def worst(runs, row, pick):
    """The corner at which a row's figure is worst, from the run's values.csv."""
    path = os.path.join(runs, "values.csv")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        found = {line[1]: float(line[2]) for line in csv.reader(handle)
                 if len(line) > 2 and line[0] == row and line[1] in CORNERS}
    if len(found) != len(CORNERS):
        raise PlotError(f"{path}: {row} at {len(found)} of the {len(CORNERS)} corners")
    return pick(found, key=found.get)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", name))
    plt.close(figure)


def sparam(runs, source):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), dpi=90, sharex=True)
    panels = (("S21 (dB)", 0, (-10, 20)), ("S11 (dB)", 1, (-40, 0)), ("S22 (dB)", 2, (-40, 0)),
              ("mu", 3, (0.5, 6.0)))
    for corner in CORNERS:
        freq, signals = record(runs, "sparam", corner, "sparam_out.txt", 4)
        for axis, (label, index, limits) in zip(axes.flat, panels):
            axis.semilogx(freq / 1e9, signals[index], label=corner, linewidth=1)
            axis.set_ylabel(label)
            axis.set_ylim(*limits)
    for axis in axes.flat:
        axis.set_xlim(0.01, 200)
        axis.grid(True, which="both", alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    axes[1, 1].axhline(1.0, color="k", linewidth=0.8)
    axes[0, 0].legend(loc="lower left", fontsize=8)
    figure.suptitle(f"S-parameters and mu, extracted core, five corners ({source}, sparam)", fontsize=10)
    save(figure, "sparam.png")


def eye_traces(axis, runs, corner):
    time, (out, _) = record(runs, "eye", corner, "eye_out.txt", 2)
    count = int((time[-1] - SKIP) / UI) - 1
    for index in range(count):
        low = SKIP + index * UI - UI / 2
        inside = (time >= low) & (time <= low + 2 * UI)
        axis.plot((time[inside] - low) * 1e12, out[inside], color="C0", linewidth=0.5, alpha=0.4)
    axis.set_xlabel("time (ps)")
    axis.set_title(corner, fontsize=9)
    axis.grid(True, alpha=0.3)


def eye(runs, source):
    low = worst(runs, "eye", min)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90, sharey=True)
    eye_traces(axes[0], runs, "tt")
    eye_traces(axes[1], runs, low)
    axes[0].set_ylabel("v(out) (V)")
    figure.suptitle(f"40 Gbit/s PRBS7 eye at tt and at the smallest opening ({source}, eye)", fontsize=10)
    save(figure, "eye.png")


def wake(runs, source):
    time, (out, _, en, ready) = record(runs, "wake", "tt", "wake_out.txt", 4)
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.2), dpi=90, sharex=True,
                                gridspec_kw={"height_ratios": (3, 1)})
    axes[0].plot(time * 1e9, out, linewidth=0.6)
    axes[0].set_ylabel("v(out) (V)")
    axes[1].plot(time * 1e9, en, label="en")
    axes[1].plot(time * 1e9, ready, label="ready")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="center right", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Wake-up with a 1 GHz tone, four bursts, extracted core, tt ({source}, wake)", fontsize=10)
    save(figure, "wake.png")


def noise(runs, source):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for corner in CORNERS:
        freq, (nf_db, out_nv) = record(runs, "noise", corner, "noise_out.txt", 2)
        axes[0].semilogx(freq / 1e9, nf_db, label=corner, linewidth=1)
        axes[1].semilogx(freq / 1e9, out_nv, label=corner, linewidth=1)
    axes[0].set_ylabel("noise figure (dB)")
    axes[1].set_ylabel("output noise (nV/rtHz)")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Noise from a 50 ohm source into 50 ohm, extracted core ({source}, noise)", fontsize=10)
    save(figure, "noise.png")


def supply(runs, source):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90, sharey=True)
    for corner in CORNERS:
        freq, (vcc, _, _, _) = record(runs, "supply", corner, "supply_vcc.txt", 4)
        axes[0].semilogx(freq / 1e9, vcc, label=corner, linewidth=1)
        freq, (gnd,) = record(runs, "supply", corner, "supply_gnd.txt", 1)
        axes[1].semilogx(freq / 1e9, gnd, label=corner, linewidth=1)
    freq, (local,) = record(runs, "supply", "tt", "supply_gnd_local.txt", 1)
    axes[1].semilogx(freq / 1e9, local, color="k", linestyle="--", linewidth=0.8,
                     label="tt, driver on the macro's gnd")
    axes[0].set_title("from vcc", fontsize=9)
    axes[1].set_title("from gnd, driver on the chiplet's ground", fontsize=9)
    axes[0].set_ylabel("out less vcc (dB)")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.set_xlim(1e-3, 40)
        axis.set_ylim(-40, 15)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(loc="upper left", fontsize=8)
    axes[1].legend(handles=axes[1].lines[-1:], loc="lower right", fontsize=8)
    figure.suptitle(f"Supply and ground to the modulator, extracted core ({source}, supply)", fontsize=10)
    save(figure, "supply.png")


PLOTS = ("sparam", "eye", "wake", "noise", "supply")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "pulda", "spec"),
                        help="spec folder of a sign-off run of signoff/pulda.toml")
    parser.add_argument("--source", default="signoff run signoff/pulda.toml",
                        help="the run, as the plots' titles name it")
    parser.add_argument("--noise-runs", help="spec folder of the noise bench's runs, if not the same")
    parser.add_argument("--noise-source", help="the noise runs, as the plot's title names them")
    parser.add_argument("--supply-runs", help="spec folder of the supply bench's runs, if not the same")
    parser.add_argument("--supply-source", help="the supply runs, as the plot's title names them")
    parser.add_argument("--plot", action="append", choices=PLOTS, help="draw only this plot (repeatable)")
    args = parser.parse_args(argv)
    chosen = args.plot or PLOTS
    try:
        if "sparam" in chosen:
            sparam(args.runs, args.source)
        if "eye" in chosen:
            eye(args.runs, args.source)
        if "wake" in chosen:
            wake(args.runs, args.source)
        if "noise" in chosen:
            noise(args.noise_runs or args.runs, args.noise_source or args.source)
        if "supply" in chosen:
            supply(args.supply_runs or args.runs, args.supply_source or args.source)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
