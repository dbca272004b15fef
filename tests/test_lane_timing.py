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


DELAYS = linear_delays(base=32e-12)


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
    # edge/2 + 100 ps + tap + 32 ps + 10 ps * code must equal 700 ps modulo one UI, within half
    # a step (5 ps), with the code nearest 64
    phase, code, error = lane.choose_timing(700e-12, 100e-12, ideal_spacing(), DELAYS)
    print(f"choose_timing: phase {phase}, code {code}, error {error * 1e12:.2f} ps")
    # tap 0 and code 54 give 25 + 100 + 0 + 32 + 540 = 697, 3 ps early, and tap 4 ties with it
    # one UI later; tap 2 and code 96 (0.3 ps late) and tap 3 and code 75 (1.3 ps early) are
    # nearer the centre but further from mid-range
    assert (phase, code) == (0, 54)
    assert abs(error + 3e-12) < 0.01e-12


def test_choose_timing_smallest_error_when_none_is_close():
    # a 30 ps step: half a step is 15 ps, and every tap lands within it of some code
    delays = {code: 30e-12 + 30e-12 * code for code in (0, 127)}
    phase, code, error = lane.choose_timing(700e-12, 100e-12, ideal_spacing(), delays)
    print(f"choose_timing: phase {phase}, code {code}, error {error * 1e12:.2f} ps")
    assert abs(error) < 15e-12
    # with a single usable code the error decides: every code gives the same delay
    flat = {0: 30e-12, 127: 30e-12}
    phase, code, error = lane.choose_timing(700e-12, 100e-12, ideal_spacing(), flat)
    print(f"choose_timing flat: phase {phase}, code {code}, error {error * 1e12:.2f} ps")
    errors = [abs((25e-12 + 100e-12 + s + 30e-12 - 700e-12 + lane.UI / 2) % lane.UI - lane.UI / 2)
              for s in ideal_spacing()]
    assert abs(abs(error) - min(errors)) < 0.01e-12
    assert phase == int(np.argmin(errors))


@pytest.mark.parametrize("eye, clock, shift", [
    (730e-12, 100e-12, 3),   # an eye 30 ps later needs three more steps
    (700e-12, 80e-12, 2),    # a clock 20 ps earlier needs two more
])
def test_choose_timing_follows_eye_and_clock(eye, clock, shift):
    first = lane.choose_timing(700e-12, 100e-12, ideal_spacing(), DELAYS)
    moved = lane.choose_timing(eye, clock, ideal_spacing(), DELAYS)
    print(f"choose_timing: codes {first[1]} then {moved[1]} for eye {eye * 1e12:.0f} ps, "
          f"clock {clock * 1e12:.0f} ps")
    assert moved[0] == first[0]
    assert moved[1] == first[1] + shift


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


def test_choose_dac_code_nearest_bracketed():
    measured = {96: 532.4e6, 160: 700.1e6, 118: 596.8e6, 119: 599.7e6, 120: 602.6e6}
    code, frequency = lane.choose_dac_code(measured, 600e6)
    print(f"choose_dac_code: {code} at {frequency / 1e6:.1f} MHz")
    assert code == 119
    # the nearer code above wins when it is nearer
    measured[120] = 600.2e6
    assert lane.choose_dac_code(measured, 600e6)[0] == 120


def test_choose_dac_code_needs_a_bracket():
    with pytest.raises(SystemExit):
        lane.choose_dac_code({96: 532.4e6, 160: 700.1e6, 119: 599.7e6}, 600e6)
    with pytest.raises(SystemExit):
        lane.choose_dac_code({}, 600e6)
    # the end of the code range needs none
    assert lane.choose_dac_code({200: 560e6, 255: 590e6}, 600e6)[0] == 255
