"""Tests of the lane's timing and agreement measures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (MeasureError, clock_phase_step, eye_centre, prbs7,  # noqa: E402
                     relative_error_pct, sampling_offset_ui)

UI = 833.33e-12
PERIOD = 2 * UI


def trapezoid_wave(bits, t_first, rise, low=0.2, high=0.6, points_per_ui=64):
    """Bit n holds its level from t_first + n*UI + rise to the next bit's start."""
    time = np.arange(0, (len(bits) + 2) * UI, UI / points_per_ui)
    level = np.full(time.shape, low)
    for index, bit in enumerate(bits):
        start = t_first + index * UI
        previous = bits[index - 1] if index else 0
        span = (time >= start) & (time < start + UI)
        fraction = np.clip((time[span] - start) / rise, 0, 1)
        begin = high if previous else low
        end = high if bit else low
        level[span] = begin + (end - begin) * fraction
    return time, level


def test_eye_centre_of_a_trapezoid_lies_between_its_edges():
    bits = prbs7(127)
    t_first = 1e-9
    rise = 0.4 * UI
    time, v = trapezoid_wave(bits, t_first, rise)
    # a 400 mV ramp opens past 120 mV at 0.65 of the rise and closes at the next bit
    centre = eye_centre(time, v, bits, t_first, UI)
    assert centre == pytest.approx((0.65 * rise + UI) / 2, abs=0.02 * UI)
    # moving the data later moves the centre by the same amount
    later, v_later = trapezoid_wave(bits, t_first + 100e-12, rise)
    assert eye_centre(later, v_later, bits, t_first, UI) - centre == pytest.approx(100e-12,
                                                                                    abs=0.02 * UI)


def test_sampling_offset_sign_and_scale():
    t_first = 2e-9
    centre = 300e-12
    decisions = t_first + centre + 50e-12 + np.arange(40) * UI
    assert sampling_offset_ui(decisions, t_first, centre, UI) == pytest.approx(50e-12 / UI)
    early = t_first + centre - 50e-12 + np.arange(40) * UI
    assert sampling_offset_ui(early, t_first, centre, UI) == pytest.approx(-50e-12 / UI)
    # a decision 0.55 UI late is read as 0.45 UI early
    wrapped = t_first + centre + 0.55 * UI + np.arange(10) * UI
    assert sampling_offset_ui(wrapped, t_first, centre, UI) == pytest.approx(-0.45, abs=1e-6)


def test_sampling_offset_rejects_bad_input():
    with pytest.raises(MeasureError):
        sampling_offset_ui([], 0.0, 0.0, UI)
    with pytest.raises(MeasureError):
        sampling_offset_ui([np.nan], 0.0, 0.0, UI)
    with pytest.raises(MeasureError):
        sampling_offset_ui([1e-9], 0.0, "x", UI)


def test_clock_phase_step_sign_and_size():
    edges = 1e-9 + np.arange(40) * PERIOD
    # the first edges run 20 ps late and settle by edge 10
    late = edges + np.where(np.arange(40) < 10, 20e-12, 0.0)
    assert clock_phase_step(late, PERIOD, late[2]) == pytest.approx(20e-12, abs=1e-15)
    early = edges - np.where(np.arange(40) < 10, 30e-12, 0.0)
    assert clock_phase_step(early, PERIOD, early[2]) == pytest.approx(-30e-12, abs=1e-15)
    assert clock_phase_step(edges, PERIOD, edges[5]) == pytest.approx(0.0, abs=1e-15)


def test_clock_phase_step_rejects_bad_input():
    edges = np.arange(20) * PERIOD
    with pytest.raises(MeasureError):
        clock_phase_step(edges[:5], PERIOD, edges[1])
    with pytest.raises(MeasureError):
        clock_phase_step(edges, PERIOD, edges[-1])
    with pytest.raises(MeasureError):
        clock_phase_step(edges[::-1], PERIOD, edges[3])


def test_relative_error_is_against_the_reference():
    assert relative_error_pct(0.6, 0.5) == pytest.approx(20.0)
    assert relative_error_pct(0.5, 0.6) == pytest.approx(100 / 6)
    assert relative_error_pct(1.0, 0.5) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        relative_error_pct(0.5, 0.0)
    with pytest.raises(MeasureError):
        relative_error_pct("garbled", 0.5)
