import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import wake  # noqa: E402
from eye import read_columns  # noqa: E402


def bursts(name):
    time, values = read_columns(os.path.join(ROOT, "tests", "cases", name))
    return wake.measure(time, *values.T, 1e9)


def figures(name):
    (only,) = bursts(name)
    return only


def test_known_settling():
    result = figures("wake_settles.dat")
    assert result["wake_ns"] == pytest.approx(26.65, abs=1.0)
    assert result["ready_ns"] == pytest.approx(30.0, abs=0.1)
    assert result["ready_margin_ns"] == pytest.approx(30.0 - 26.65, abs=1.0)
    # 0.6 Vpp out of 0.2 Vpp is 9.54 dB, less the 0.27 dB still missing at ready
    assert result["tone_gain_db"] == pytest.approx(9.27, abs=0.1)


def test_dip_after_ready_sets_both_figures():
    result = figures("wake_dip.dat")
    assert result["wake_ns"] == pytest.approx(47.0, abs=1.0)
    # the dip after ready leaves ready 17 ns ahead of the gain
    assert result["ready_margin_ns"] == pytest.approx(30.0 - 47.0, abs=1.0)
    assert result["tone_gain_db"] == pytest.approx(9.54 - 2.0, abs=0.1)


def test_second_burst_is_timed_from_its_own_edge():
    first, second = bursts("wake_two_bursts.dat")
    assert first["wake_ns"] == pytest.approx(26.65, abs=1.0)
    assert second["wake_ns"] == pytest.approx(12.43, abs=1.0)
    assert second["ready_ns"] == pytest.approx(18.0, abs=0.1)
    assert second["ready_margin_ns"] == pytest.approx(18.0 - 12.43, abs=1.0)


def test_command_prints_the_second_burst_under_its_own_names(capsys):
    assert wake.main([os.path.join(ROOT, "tests", "cases", "wake_two_bursts.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_ns"]) == pytest.approx(26.65, abs=1.0)
    assert float(printed["rewake_wake_ns"]) == pytest.approx(12.43, abs=1.0)


def test_ready_missing_fails():
    with pytest.raises(wake.WakeError, match="ready never asserts"):
        figures("wake_no_ready.dat")


def test_missing_signal_fails():
    assert wake.main([os.path.join(ROOT, "tests", "cases", "wake_three_signals.dat")]) == 1


def test_garbled_record_fails():
    assert wake.main([os.path.join(ROOT, "tests", "cases", "eye_garbled.dat")]) == 1


def named(name, names):
    return [os.path.join(ROOT, "tests", "cases", name), "--bursts", names]


def printed_figures(capsys):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_named_bursts_print_each_and_the_worst(capsys):
    assert wake.main(named("wake_four_bursts.dat", "first,second,third,fourth")) == 0
    printed = printed_figures(capsys)
    assert printed["second_wake_ns"] == pytest.approx(12.43, abs=1.0)
    assert printed["third_ready_ns"] == pytest.approx(38.0, abs=0.1)
    assert printed["wake_max_ns"] == pytest.approx(36.86, abs=1.0)
    assert printed["ready_max_ns"] == pytest.approx(38.0, abs=0.1)
    assert printed["ready_margin_min_ns"] == pytest.approx(38.0 - 36.86, abs=1.0)
    # 0.8 of the others' swing, 3.5 time constants settled at ready
    assert printed["tone_gain_min_db"] == pytest.approx(9.54 - 1.94 - 0.27, abs=0.1)


def test_worst_found_first_and_last(capsys):
    assert wake.main(named("wake_four_bursts_swapped.dat", "a,b,c,d")) == 0
    printed = printed_figures(capsys)
    assert printed["wake_max_ns"] == pytest.approx(36.86, abs=1.0)
    assert printed["ready_max_ns"] == pytest.approx(38.0, abs=0.1)
    assert printed["ready_margin_min_ns"] == pytest.approx(38.0 - 36.86, abs=1.0)
    assert printed["tone_gain_min_db"] == pytest.approx(9.54 - 1.94 - 0.27, abs=0.1)
    assert printed["a_wake_ns"] > printed["d_wake_ns"]


def test_named_bursts_must_match_the_record():
    assert wake.main(named("wake_four_bursts.dat", "first,second,third")) == 1
    assert wake.main(named("wake_four_bursts.dat", "first,second,third,fourth,fifth")) == 1
