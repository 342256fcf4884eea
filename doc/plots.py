#!/usr/bin/env python3
"""Draws the README's curves from the runs that make typ leaves in build/typ:
S21, S11 and S22 against frequency, and the eye at 40 Gbit/s."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "typ", "spec")
UI = 25e-12


def load(path):
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing; run make typ first")
    return np.loadtxt(path)


def sparam():
    data = load(os.path.join(RUNS, "sparam", "tt", "sparam_out.txt"))
    freq = data[:, 0] / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(freq, data[:, 1], label="S21")
    axis.semilogx(freq, data[:, 3], label="S11")
    axis.semilogx(freq, data[:, 5], label="S22")
    axis.set_xlim(0.01, 100)
    axis.set_ylim(-40, 20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    axis.set_title("pulda S-parameters, extracted core, tt (make typ, sparam)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "sparam_tt.png"))


def eye():
    data = load(os.path.join(RUNS, "eye", "tt", "eye_out.txt"))
    time, value = data[:, 0], data[:, 1]
    start = 128 * UI
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    count = int((time[-1] - start) / UI) - 1
    for index in range(count):
        low = start + index * UI - UI / 2
        inside = (time >= low) & (time <= low + 2 * UI)
        axis.plot((time[inside] - low) * 1e12, value[inside], color="C0", linewidth=0.5, alpha=0.4)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("v(out) (V)")
    axis.set_title("pulda eye, 40 Gbit/s PRBS7, extracted core, tt (make typ, eye)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "eye_tt.png"))


if __name__ == "__main__":
    sparam()
    eye()
