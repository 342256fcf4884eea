"""The model bench's two-pole and tanh fits on synthetic responses."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import fit  # noqa: E402

# as the bench sweeps: 40 points a decade from 10 MHz to 200 GHz
FREQ = np.logspace(7, np.log10(200e9), int(round(40 * np.log10(200e9 / 10e6))) + 1)
CASES = [
    (12.8, 71e9, 0.60),
    (9.0, 40e9, 0.90),
    (15.0, 95e9, 0.35),
]


def write_s21(path, freq, s21_db):
    with open(path, "w") as handle:
        for f, s in zip(freq, s21_db):
            handle.write(f" {f:.8e}  {s:.8e} \n")
    return path


@pytest.mark.parametrize("gain_db, fn_hz, zeta", CASES)
def test_known_response_comes_back(tmp_path, gain_db, fn_hz, zeta):
    path = write_s21(tmp_path / "s21.txt", FREQ, fit.two_pole_db(FREQ, gain_db, fn_hz, zeta))
    result = fit.fit_two_pole(*fit.read_s21(path))
    assert result.gain_db == pytest.approx(gain_db, abs=1e-3)
    assert result.fn_hz == pytest.approx(fn_hz, rel=1e-3)
    assert result.zeta == pytest.approx(zeta, rel=1e-3)


def test_factor_two_and_swaps_are_told_apart():
    gain_db, fn_hz, zeta = CASES[0]
    result = fit.fit_two_pole(FREQ, fit.two_pole_db(FREQ, gain_db, fn_hz, zeta))
    wrong = [
        (gain_db, 2 * fn_hz, zeta),
        (gain_db, fn_hz / 2, zeta),
        (gain_db, fn_hz, 2 * zeta),
        (gain_db, fn_hz, zeta / 2),
        (gain_db + 20 * np.log10(2), fn_hz, zeta),
    ]
    for candidate in wrong:
        assert not np.allclose(result, candidate, rtol=1e-2), candidate

    # a change of one parameter moves that parameter alone
    halved = fit.fit_two_pole(FREQ, fit.two_pole_db(FREQ, gain_db, fn_hz / 2, zeta))
    assert halved.fn_hz == pytest.approx(fn_hz / 2, rel=1e-3)
    assert halved.zeta == pytest.approx(zeta, rel=1e-3)
    swapped = fit.fit_two_pole(FREQ, fit.two_pole_db(FREQ, gain_db, fn_hz, 2 * zeta))
    assert swapped.zeta == pytest.approx(2 * zeta, rel=1e-3)
    assert swapped.fn_hz == pytest.approx(fn_hz, rel=1e-3)


def test_peaking_and_bandwidth():
    freq = np.linspace(1e8, 400e9, 400001)
    for _, fn_hz, zeta in CASES:
        shape = fit.two_pole_db(freq, 0.0, fn_hz, zeta)
        assert fit.peaking_db(zeta) == pytest.approx(max(shape.max(), 0.0), abs=1e-4)
        assert fit.bandwidth_hz(fn_hz, zeta) == pytest.approx(freq[np.argmax(shape < -3.0103)], rel=1e-4)


def test_limit_comes_back():
    amp_in = np.array([0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4])
    gain = 10 ** (12.8 / 20)
    amp_out = 0.9 * np.tanh(gain * amp_in / 0.9)
    assert fit.fit_limit(amp_in, amp_out, 12.8) == pytest.approx(0.9, rel=1e-4)
    assert fit.fit_limit(amp_in, 2 * amp_out, 12.8 + 20 * np.log10(2)) == pytest.approx(1.8, rel=1e-4)


def test_limit_without_compression_fails():
    amp_in = np.array([0.01, 0.02, 0.04])
    with pytest.raises(fit.FitError):
        fit.fit_limit(amp_in, 4.0 * amp_in, 20 * np.log10(4.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_s21(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "1e7 12.8\n2e7 twelve\n",
        "1e7 12.8 3\n" * 20,
        "".join(f"{1e7 * (20 - i):.3e} 12.8\n" for i in range(20)),
        "".join(f"{1e7 * (i + 1):.3e} nan\n" for i in range(20)),
        "1e7 12.8\n" * 5,
    ],
    ids=["empty", "word", "three_columns", "backwards", "nan", "too_short"],
)
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_s21(path)


def test_response_that_never_falls_fails():
    with pytest.raises(fit.FitError):
        fit.fit_two_pole(FREQ, np.full(FREQ.size, 12.8))


def test_sweep_without_low_band_fails():
    freq = np.logspace(10, 11.5, 60)
    with pytest.raises(fit.FitError):
        fit.fit_two_pole(freq, fit.two_pole_db(freq, 12.8, 71e9, 0.6))
