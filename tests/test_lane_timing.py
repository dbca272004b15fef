"""Lane code choice tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402

PERIOD = lane.PERIOD
UI = lane.UI


def linear_delays(step=10e-12, base=30e-12):
    return {code: base + step * code for code in (0, 32, 64, 96, 127)}


def ideal_spacing():
    return [k * PERIOD / 8 for k in range(8)]


def test_circular_mean_across_the_wrap():
    values = np.array([PERIOD - 2e-12, PERIOD - 1e-12, 1e-12, 2e-12]) + 5 * PERIOD
    mean = lane.circular_mean(values, PERIOD)
    print(f"circular_mean: {mean * 1e12:.2f} ps for edges around the wrap")
    assert min(mean, PERIOD - mean) < 0.1e-12


def test_circular_mean_plain():
    mean = lane.circular_mean(np.array([400e-12, 420e-12]), PERIOD)
    print(f"circular_mean: {mean * 1e12:.2f} ps against 410")
    assert abs(mean - 410e-12) < 0.1e-12


def test_choose_timing_known_answer():
    # edge/2 + 100 ps + tap + 10 ps * code must equal 700 ps modulo one UI
    phase, code, error = lane.choose_timing(None, 700e-12, 100e-12, ideal_spacing(),
                                            linear_delays())
    print(f"choose_timing: phase {phase}, code {code}, error {error * 1e12:.2f} ps")
    # tap 1 (208.3 ps) and code 120 give 25 + 100 + 208.3 + 1230 - 30 = 1533.3 = 700 + 833.3
    assert (phase, code) == (1, 120)
    assert abs(error) < 0.1e-12


def test_choose_timing_follows_the_eye():
    first = lane.choose_timing(None, 700e-12, 100e-12, ideal_spacing(), linear_delays())
    later = lane.choose_timing(None, 730e-12, 100e-12, ideal_spacing(), linear_delays())
    print(f"choose_timing: codes {first[1]} then {later[1]} for an eye 30 ps later")
    assert later[0] == first[0]
    assert later[1] == first[1] + 3


def test_choose_timing_clock_later_needs_less_delay():
    first = lane.choose_timing(None, 700e-12, 100e-12, ideal_spacing(), linear_delays())
    later = lane.choose_timing(None, 700e-12, 120e-12, ideal_spacing(), linear_delays())
    print(f"choose_timing: codes {first[1]} then {later[1]} for a clock 20 ps later")
    assert later[1] == first[1] - 2


def test_interpolate_delay():
    delays = {0: 30e-12, 64: 670e-12, 127: 1300e-12}
    assert abs(lane.interpolate_delay(delays, 32) - 350e-12) < 1e-15
    assert abs(lane.interpolate_delay(delays, 127) - 1300e-12) < 1e-15


def test_split_even_odd_and_pwl():
    even, odd = lane.split_even_odd([1, 0, 1, 1, 0, 0, 1])
    print(f"split_even_odd: {list(even)} {list(odd)}")
    assert list(even) == [1, 1, 0]
    assert list(odd) == [0, 1, 0]
    text = lane.pwl_from_levels([1e-9, 2e-9, 3e-9], [1, 1, 0], 0, 1.8, edge=50e-12)
    numbers = [float(x) for x in text[4:-1].split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    print(f"pwl_from_levels: {points}")
    expected = [0, 0, 1e-9, 0, 1.05e-9, 1.8, 3e-9, 1.8, 3.05e-9, 0]
    assert numbers == pytest.approx(expected)


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        lane.Corner()
