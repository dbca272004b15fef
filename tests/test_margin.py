"""Tests of the sampling window scan"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))

import margin  # noqa: E402
from measure import MeasureError, error_free_window, grid_bit_errors, prbs7  # noqa: E402

UI = 833.33e-12


def decisions_of(sent, first_index, count, t_first, shift=0.0):
    """Decision times and bits of an error-free receiver reading sent from first_index."""
    times = t_first + shift + np.arange(count) * UI
    return times, sent[first_index:first_index + count].copy()


# bit errors on a fixed grid

def test_grid_errors_count_flipped_bits_on_the_reference_grid():
    sent = prbs7(160)
    times, bits = decisions_of(sent, 5, 130, 20e-9)
    assert grid_bit_errors(times, bits, sent, 20e-9, 5, UI, 19e-9, times[-1]) == (0, 130)
    bits[[3, 40, 41]] ^= 1
    assert grid_bit_errors(times, bits, sent, 20e-9, 5, UI, 19e-9, times[-1]) == (3, 130)
    # the window keeps only decisions after start
    assert grid_bit_errors(times, bits, sent, 20e-9, 5, UI, times[39], times[-1]) == (2, 90)


def test_grid_errors_do_not_realign_a_clock_moved_by_one_ui():
    sent = prbs7(160)
    # a clock one UI late reads the next bit at every edge, and each edge keeps its own bit
    shift = UI
    times, bits = decisions_of(sent, 6, 130, 20e-9 + shift)
    errors, compared = grid_bit_errors(times - shift, bits, sent, 20e-9, 5, UI, 19e-9, 200e-9)
    assert compared == 130 and errors > 40
    # a quarter UI late reads the same bits as the trained clock
    times, bits = decisions_of(sent, 5, 130, 20e-9 + 0.25 * UI)
    assert grid_bit_errors(times - 0.25 * UI, bits, sent, 20e-9, 5, UI, 19e-9, 200e-9) == (0, 130)


def test_grid_errors_reject_garbled_input():
    sent = prbs7(160)
    times, bits = decisions_of(sent, 5, 130, 20e-9)
    with pytest.raises(MeasureError):
        grid_bit_errors(times + 0.4 * UI, bits, sent, 20e-9, 5, UI, 19e-9, 200e-9)
    with pytest.raises(MeasureError):
        grid_bit_errors(np.delete(times, 50), np.delete(bits, 50), sent, 20e-9, 5, UI, 19e-9,
                        200e-9)
    with pytest.raises(MeasureError):
        grid_bit_errors(times, bits, sent[:100], 20e-9, 5, UI, 19e-9, 200e-9)
    with pytest.raises(MeasureError):
        grid_bit_errors(times, bits * 2, sent, 20e-9, 5, UI, 19e-9, 200e-9)
    with pytest.raises(MeasureError):
        grid_bit_errors(times, bits, sent, 20e-9, 5, UI, 300e-9, 400e-9)


# window edges

def test_window_edges_and_worst_side():
    shifts = np.arange(-6, 9) * 25e-12
    errors = [9, 2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 4]
    window = error_free_window(shifts, errors)
    assert window["low"] == pytest.approx(-100e-12)
    assert window["low_fail"] == pytest.approx(-125e-12)
    assert window["high"] == pytest.approx(150e-12)
    assert window["high_fail"] == pytest.approx(175e-12)
    assert window["worst"] == pytest.approx(100e-12) and window["worst_side"] == "low"
    # mirrored, the worst side is the high one, and the order of the input does not matter
    mirrored = error_free_window(-shifts[::-1], errors[::-1])
    assert mirrored["worst"] == pytest.approx(100e-12) and mirrored["worst_side"] == "high"
    shuffled = np.random.default_rng(1).permutation(len(shifts))
    again = error_free_window(shifts[shuffled], np.array(errors)[shuffled])
    assert again == window


def test_window_side_left_open_until_a_failing_shift():
    window = error_free_window([-50e-12, -25e-12, 0.0, 25e-12], [3, 0, 0, 0])
    assert window["low_fail"] == pytest.approx(-50e-12)
    assert window["high_fail"] is None
    # an error-free shift beyond a failing one does not widen the window
    window = error_free_window([-75e-12, -50e-12, -25e-12, 0.0, 25e-12, 50e-12],
                               [0, 1, 0, 0, 1, 0])
    assert window["low"] == pytest.approx(-25e-12) and window["high"] == 0.0


def test_window_rejects_garbled_input():
    with pytest.raises(MeasureError):
        error_free_window([-25e-12, 25e-12], [0, 0])
    with pytest.raises(MeasureError):
        error_free_window([-25e-12, 0.0, 25e-12], [0, 2, 0])
    with pytest.raises(MeasureError):
        error_free_window([0.0, 0.0, 25e-12], [0, 0, 1])
    with pytest.raises(MeasureError):
        error_free_window([-25e-12, 0.0, np.nan], [1, 0, 1])
    with pytest.raises(MeasureError):
        error_free_window([-25e-12, 0.0, 25e-12], [1.5, 0, 1])
    with pytest.raises(MeasureError):
        error_free_window([-25e-12, 0.0, 25e-12], [-1, 0, 1])


# replay and deskew pieces

def test_thin_pwl_keeps_corners_and_stays_within_tolerance():
    time = np.linspace(0, 4e-9, 4001)
    v = np.interp(time, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 4e-9], [0, 0, 1.8, 1.8, 0, 0])
    kept = margin.thin_pwl(time, v, 1e-3)
    assert len(kept) <= 8
    assert np.max(np.abs(np.interp(time, time[kept], v[kept]) - v)) <= 1e-3
    noisy = v + 5e-3 * np.sin(time * 2e10)
    kept = margin.thin_pwl(time, noisy, 1e-3)
    assert len(kept) > 8
    assert np.max(np.abs(np.interp(time, time[kept], noisy[kept]) - noisy)) <= 1e-3
    with pytest.raises(margin.MarginError):
        margin.thin_pwl(time[::-1], v, 1e-3)
    with pytest.raises(margin.MarginError):
        margin.thin_pwl(time, v, 0.0)


def test_pwl_text_moves_the_waveform_both_ways():
    time = np.array([0.0, 1e-9, 1.1e-9, 2e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    later = margin.pwl_text(time, v, 100e-12).removeprefix("PWL(").removesuffix(")").split()
    assert float(later[4]) == pytest.approx(1.1e-9) and float(later[6]) == pytest.approx(1.2e-9)
    earlier = margin.pwl_text(time, v, -100e-12).removeprefix("PWL(").removesuffix(")").split()
    assert float(earlier[2]) == pytest.approx(0.9e-9) and float(earlier[4]) == pytest.approx(1e-9)
    assert float(earlier[0]) == 0.0 and float(earlier[1]) == 0.0


def test_deskew_code_stays_inside_the_window_on_both_sides():
    # 20 ps a code, trained at code 40
    run = SimpleNamespace(params={"deskew_codes": ("deskew_delay", [0, 64, 127]),
                                  "deskew_delay": ("deskew_delay", [1e-9, 2.28e-9, 3.54e-9])},
                          summary={"deskew_code": 40})
    code, move = margin.deskew_code_at(run, 110e-12)
    assert (code, move) == (45, pytest.approx(100e-12))
    code, move = margin.deskew_code_at(run, -70e-12)
    assert (code, move) == (37, pytest.approx(-60e-12))
