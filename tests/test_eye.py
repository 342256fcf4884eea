import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import eye  # noqa: E402

UI = 25e-12
SKIP = 100e-12


def case(name):
    return os.path.join(ROOT, "tests", "cases", name)


def height(name, sign=1.0):
    time, value = eye.read_wrdata(case(name))
    return eye.eye_height(time, sign * value, UI, SKIP)


def test_known_isi_eye():
    assert height("eye_isi_034.dat") == pytest.approx(0.34, abs=0.002)


def test_inverted_waveform_gives_the_same_opening():
    assert height("eye_isi_034.dat", sign=-1.0) == pytest.approx(0.34, abs=0.002)


@pytest.mark.parametrize("name", ["eye_low_one_032.dat", "eye_high_zero_032.dat"])
def test_worst_one_and_worst_zero_in_both_orders(name):
    assert height(name) == pytest.approx(0.32, abs=0.002)


@pytest.mark.parametrize("name", ["eye_slow_rise_040.dat", "eye_slow_fall_040.dat"])
def test_unequal_edges_in_both_orders(name):
    assert height(name) == pytest.approx(0.40, abs=0.002)


def test_opening_scales_with_amplitude():
    time, value = eye.read_wrdata(case("eye_isi_034.dat"))
    centred = value - value.mean()
    assert eye.eye_height(time, 2.0 * centred, UI, SKIP) == pytest.approx(0.68, abs=0.004)


def test_wrong_unit_interval_closes_the_eye():
    time, value = eye.read_wrdata(case("eye_isi_034.dat"))
    assert eye.eye_height(time, value, 0.5 * UI * 1.37, SKIP) < 0.2


def test_garbled_waveform_fails():
    with pytest.raises(eye.EyeError, match="not a number"):
        eye.read_wrdata(case("eye_garbled.dat"))


def test_time_running_backwards_fails():
    with pytest.raises(eye.EyeError, match="does not increase"):
        eye.read_wrdata(case("eye_backwards.dat"))


def test_flat_waveform_fails():
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(eye.EyeError, match="no transitions"):
        eye.eye_height(time, np.full_like(time, 1.0), UI, 0.0)


def test_short_record_fails():
    time, value = eye.read_wrdata(case("eye_isi_034.dat"))
    with pytest.raises(eye.EyeError, match="unit intervals"):
        eye.eye_height(time[:150], value[:150], UI, 0.0)


def test_command_prints_the_figure_and_fails_on_a_missing_file(tmp_path):
    command = [sys.executable, os.path.join(ROOT, "tools", "eye.py"), "--ui", "25e-12", "--skip", "100e-12"]
    done = subprocess.run(command + [case("eye_isi_034.dat")], capture_output=True, text=True)
    assert done.returncode == 0
    name, value = done.stdout.split("=")
    assert name.strip() == "eye_height_v"
    assert float(value) == pytest.approx(0.34, abs=0.002)

    missing = subprocess.run(command + [str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert missing.returncode != 0
    assert "cannot read" in missing.stderr
    assert missing.stdout == ""
