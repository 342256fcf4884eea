"""Two-pole and tanh fits of the pulda model's parameters to transistor runs."""

import os
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from eye import EyeError, read_columns  # noqa: E402

TwoPole = namedtuple("TwoPole", "gain_db fn_hz zeta")

# the fit runs from the lowest frequency to the first point this far below the low band
FIT_DROP_DB = 6.0
LOW_BAND_HZ = 1e9
GRID = 61
ROUNDS = 40


class FitError(Exception):
    pass


def read_s21(path):
    """Frequency and S21 in dB from a wrdata file of one vector."""
    try:
        freq, values = read_columns(path)
    except EyeError as error:
        raise FitError(str(error)) from error
    if values.shape[1] != 1:
        raise FitError(f"{path}: expected frequency and S21, {values.shape[1]} signals")
    if freq.size < 10:
        raise FitError(f"{path}: {freq.size} points, too few for a fit")
    if freq[0] <= 0:
        raise FitError(f"{path}: frequency does not start above zero")
    return freq, values[:, 0]


def two_pole_db(freq, gain_db, fn_hz, zeta):
    """|G wn^2 / (s^2 + 2 zeta wn s + wn^2)| in dB."""
    x = np.asarray(freq, dtype=float) / fn_hz
    return gain_db - 10.0 * np.log10((1.0 - x * x) ** 2 + (2.0 * zeta * x) ** 2)


def peaking_db(zeta):
    """Height of the two-pole response's peak above its low-frequency gain."""
    if zeta >= 1.0 / np.sqrt(2.0):
        return 0.0
    return float(-20.0 * np.log10(2.0 * zeta * np.sqrt(1.0 - zeta * zeta)))


def bandwidth_hz(fn_hz, zeta):
    """-3 dB frequency of the two-pole response."""
    a = 1.0 - 2.0 * zeta * zeta
    return float(fn_hz * np.sqrt(a + np.sqrt(a * a + 1.0)))


def fit_band(freq, s21_db):
    """The points that the fit uses: from the lowest frequency to the first one
    FIT_DROP_DB below the low band's median."""
    freq = np.asarray(freq, dtype=float)
    s21_db = np.asarray(s21_db, dtype=float)
    low = s21_db[freq <= LOW_BAND_HZ]
    if low.size < 5:
        raise FitError(f"{low.size} points at or below {LOW_BAND_HZ / 1e9:g} GHz, at least 5 are needed")
    below = np.flatnonzero(s21_db < np.median(low) - FIT_DROP_DB)
    if below.size == 0:
        raise FitError(f"S21 never falls {FIT_DROP_DB:g} dB below its low band; sweep higher")
    stop = below[0] + 1
    if stop < 10:
        raise FitError("S21 falls off within the first points")
    return freq[:stop], s21_db[:stop]


def fit_two_pole(freq, s21_db):
    """Low-frequency gain, natural frequency and damping that best match S21 in dB.

    The points are taken as swept (log spaced), so the low band sets the gain. For each
    natural frequency and damping the best gain is the mean residual, and the two are
    found on a grid that halves round the best point each round.
    """
    freq, s21_db = fit_band(freq, s21_db)
    log_fn = np.linspace(np.log(freq[1]), np.log(10.0 * freq[-1]), GRID)
    zeta = np.linspace(0.05, 5.0, GRID)
    best = None
    for _ in range(ROUNDS):
        fn_grid, zeta_grid = np.meshgrid(np.exp(log_fn), zeta, indexing="ij")
        x = freq[None, None, :] / fn_grid[..., None]
        shape = -10.0 * np.log10((1.0 - x * x) ** 2 + (2.0 * zeta_grid[..., None] * x) ** 2)
        residual = s21_db[None, None, :] - shape
        gain = residual.mean(axis=2)
        error = ((residual - gain[..., None]) ** 2).mean(axis=2)
        i, j = np.unravel_index(np.argmin(error), error.shape)
        best = TwoPole(float(gain[i, j]), float(np.exp(log_fn[i])), float(zeta[j]))

        log_span = 0.25 * (log_fn[-1] - log_fn[0])
        zeta_span = 0.25 * (zeta[-1] - zeta[0])
        log_fn = np.linspace(log_fn[i] - log_span, log_fn[i] + log_span, GRID)
        zeta = np.linspace(max(zeta[j] - zeta_span, 1e-3), zeta[j] + zeta_span, GRID)

    if not (freq[0] < best.fn_hz < 9.0 * freq[-1]) or best.zeta > 4.9:
        raise FitError(f"no two-pole fit inside the sweep: fn {best.fn_hz / 1e9:.4g} GHz, zeta {best.zeta:.4g}")
    return best


def fit_limit(amp_in, amp_out, gain_db):
    """Output limit L of out = L tanh(G in / L) that best matches the output's peak at
    each input peak, in dB."""
    amp_in = np.asarray(amp_in, dtype=float)
    amp_out = np.asarray(amp_out, dtype=float)
    if amp_in.size < 3 or amp_in.size != amp_out.size:
        raise FitError("at least three input and output amplitudes are needed")
    if np.any(amp_in <= 0) or np.any(amp_out <= 0) or not np.all(np.isfinite(amp_out)):
        raise FitError("amplitudes must be positive")
    linear = 10.0 ** (gain_db / 20.0) * amp_in
    measured = 20.0 * np.log10(amp_out)

    log_limit = np.linspace(np.log(1e-2), np.log(1e2), GRID)
    for _ in range(ROUNDS):
        limit = np.exp(log_limit)[:, None]
        error = ((20.0 * np.log10(limit * np.tanh(linear[None, :] / limit)) - measured[None, :]) ** 2).mean(axis=1)
        i = int(np.argmin(error))
        span = 0.25 * (log_limit[-1] - log_limit[0])
        best = float(np.exp(log_limit[i]))
        log_limit = np.linspace(log_limit[i] - span, log_limit[i] + span, GRID)
    if best > 50.0:
        raise FitError("the output does not compress within the sweep")
    return best
