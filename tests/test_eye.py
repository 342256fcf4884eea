import itertools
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


def record(name):
    time, values = eye.read_columns(case(name))
    return time, values[:, 0], values[:, 1]


def height(name, sign=1.0):
    time, value, sent = record(name)
    return eye.eye_height(time, sign * value, sent, UI, SKIP)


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


def test_late_inverted_output_is_aligned_to_the_sent_bits():
    assert height("eye_isi_034_late_inverted.dat") == pytest.approx(0.34, abs=0.002)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("name, opening", [("eye_closed_tau50.dat", -0.0670), ("eye_closed_tau80.dat", -0.1181)])
def test_closed_eye_reads_negative(name, opening, sign):
    # the true openings, found on the exact waveform by tests/cases/make_cases.py
    assert height(name, sign) == pytest.approx(opening, abs=0.004)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_one_under_the_mean_is_still_a_one(sign):
    # sorted by level instead of by the bit sent, this eye would read 0.29 V
    assert height("eye_one_under_mean_011.dat", sign) == pytest.approx(0.11, abs=0.002)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_long_runs_through_a_dc_block(sign):
    # 66-bit runs of each level droop through a 3 ns DC block; opening from make_cases.py
    assert height("eye_runs_dc_block.dat", sign) == pytest.approx(0.2545, abs=0.002)


def test_long_run_pattern_holds_one_66_bit_run_of_each_level():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import make_prbs

    bits = make_prbs.long_runs()
    starts, lengths, index = {}, [], 0
    for bit, group in itertools.groupby(bits):
        length = len(list(group))
        if length == 66:
            starts[bit] = index
        lengths.append(length)
        index += length
    assert sorted(lengths)[-3:] == [7, 66, 66]
    assert set(starts) == {0, 1}

    # both after the bench's 3.2 ns skip, and a PRBS7 period after the last
    assert min(starts.values()) >= 3.2e-9 / make_prbs.UI
    assert len(bits) - max(starts.values()) - 66 >= 127


def test_opening_scales_with_amplitude():
    time, value, sent = record("eye_isi_034.dat")
    centred = value - value.mean()
    assert eye.eye_height(time, 2.0 * centred, sent, UI, SKIP) == pytest.approx(0.68, abs=0.004)


def test_wrong_unit_interval_closes_the_eye():
    time, value, sent = record("eye_isi_034.dat")
    assert eye.eye_height(time, value, sent, 0.5 * UI * 1.37, SKIP) < 0.2


def test_garbled_waveform_fails():
    with pytest.raises(eye.EyeError, match="not a number"):
        eye.read_wrdata(case("eye_garbled.dat"))


def test_time_running_backwards_fails():
    with pytest.raises(eye.EyeError, match="does not increase"):
        eye.read_wrdata(case("eye_backwards.dat"))


def test_flat_output_fails():
    time, _, sent = record("eye_isi_034.dat")
    with pytest.raises(eye.EyeError, match="output is flat"):
        eye.eye_height(time, np.full_like(time, 1.0), sent, UI, 0.0)


def test_flat_reference_fails():
    time, value, _ = record("eye_isi_034.dat")
    with pytest.raises(eye.EyeError, match="reference never changes"):
        eye.eye_height(time, value, np.full_like(time, 0.9), UI, 0.0)


def test_short_record_fails():
    time, value, sent = record("eye_isi_034.dat")
    with pytest.raises(eye.EyeError, match="unit intervals"):
        eye.eye_height(time[:450], value[:450], sent[:450], UI, 0.0)


def test_record_without_the_sent_input_fails(tmp_path):
    single = tmp_path / "single.dat"
    single.write_text("".join(f"{index * 1e-12:.5e} 0.1\n" for index in range(3000)))
    command = [sys.executable, os.path.join(ROOT, "tools", "eye.py"), "--ui", "25e-12"]
    done = subprocess.run(command + [str(single)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no signal 2" in done.stderr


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
