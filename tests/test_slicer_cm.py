"""Slicer common-mode sweep tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import measure  # noqa: E402
import slicer_cm  # noqa: E402

UI = slicer_cm.UI
VDD = 1.71
REF = 0.45
STEP = 1e-12


def synthetic_wave(stream, delay=100e-12, stuck=(), swapped=False, overdrive=0.02):
    """Ideal slicer pair: each decision lands delay after its clock edge; a stuck bit keeps its
    slicer's previous decision."""
    stop = slicer_cm.bit_centre(len(stream) - 1) + UI
    time = np.arange(0.0, stop, STEP)
    first_edge = slicer_cm.CLOCK_START + slicer_cm.CLOCK_EDGE / 2
    phase = np.mod(time - first_edge, 2 * UI)
    wave = {"time": time,
            "v(sclk)": np.where((time >= first_edge) & (phase < UI), VDD, 0.0),
            "v(sclkb)": np.where((time >= first_edge + UI) & (phase >= UI), VDD, 0.0),
            "v(ref)": np.full(time.shape, REF)}
    rxin = np.full(time.shape, REF)
    decided = {0: np.zeros(time.shape), 1: np.zeros(time.shape)}
    for n, symbol in enumerate(stream):
        edge = first_edge + n * UI
        sign = 1 if slicer_cm.bit_value(symbol) else -1
        rxin[time >= edge - UI / 2] = REF + sign * overdrive
        if n in stuck:
            continue
        decided[n % 2][time >= edge + delay] = sign
    for parity, (plus, minus) in ((0, ("v(se_p)", "v(se_n)")), (1, ("v(so_p)", "v(so_n)"))):
        high = np.where(decided[parity] > 0, VDD, 0.0)
        low = np.where(decided[parity] < 0, VDD, 0.0)
        if swapped:
            high, low = low, high
        wave[plus], wave[minus] = high, low
    wave["v(rxin)"] = rxin
    return wave


def test_every_bit_right_and_decision_time_read():
    bits = slicer_cm.judge(synthetic_wave(slicer_cm.STREAM), slicer_cm.STREAM, REF, VDD)
    assert len(bits) == len(slicer_cm.STREAM) - slicer_cm.JUDGED_FROM
    assert all(bit["correct"] for bit in bits)
    summary = slicer_cm.summarise(bits)
    assert summary["errors"] == 0
    assert summary["decision_max_s"] == pytest.approx(100e-12, abs=2e-12)
    assert summary["overdrive_min_v"] == pytest.approx(0.02, abs=1e-6)
    assert summary["cases"]["1 after full 0"] == [4, 4]
    assert summary["cases"]["0 after full 1"] == [4, 4]
    assert summary["cases"]["1 after small 0"] == [2, 2]
    assert summary["cases"]["0 after small 1"] == [2, 2]


def test_swapped_outputs_are_all_wrong():
    bits = slicer_cm.judge(synthetic_wave(slicer_cm.STREAM, swapped=True), slicer_cm.STREAM,
                           REF, VDD)
    assert not any(bit["correct"] for bit in bits)


def test_wrong_sign_overdrive_reads_negative():
    bits = slicer_cm.judge(synthetic_wave(slicer_cm.STREAM, overdrive=-0.01), slicer_cm.STREAM,
                           REF, VDD)
    assert slicer_cm.summarise(bits)["overdrive_min_v"] == pytest.approx(-0.01, abs=1e-6)


def test_a_decision_that_never_comes_fails_and_has_no_time():
    stuck = slicer_cm.STREAM.index("+H-L") + 2
    bits = slicer_cm.judge(synthetic_wave(slicer_cm.STREAM, stuck=(stuck,)), slicer_cm.STREAM,
                           REF, VDD)
    wrong = [bit for bit in bits if not bit["correct"]]
    assert [bit["bit"] for bit in wrong] == [stuck]
    assert wrong[0]["case"] == "0 after full 1"
    summary = slicer_cm.summarise(bits)
    assert summary["errors"] == 1
    assert summary["decision_max_s"] is None


def test_a_late_decision_past_the_ui_fails():
    bits = slicer_cm.judge(synthetic_wave(slicer_cm.STREAM, delay=1.1 * UI), slicer_cm.STREAM,
                           REF, VDD)
    assert not any(bit["correct"] for bit in bits if bit["decision_s"] is not None)


@pytest.mark.parametrize("times", [(90e-12, 150e-12), (150e-12, 90e-12)])
def test_slowest_decision_and_least_overdrive_in_either_order(times):
    bits = [{"case": "1 after full 0", "correct": True, "decision_s": times[0],
             "overdrive_v": 0.018},
            {"case": "0 after full 1", "correct": True, "decision_s": times[1],
             "overdrive_v": 0.012},
            {"case": "other", "correct": True, "decision_s": 400e-12, "overdrive_v": 0.5}]
    summary = slicer_cm.summarise(bits)
    assert summary["decision_max_s"] == pytest.approx(150e-12)
    assert summary["overdrive_min_v"] == pytest.approx(0.012)
    summary = slicer_cm.summarise(bits[::-1])
    assert summary["decision_max_s"] == pytest.approx(150e-12)


def test_missing_or_garbled_waveform_fails():
    wave = synthetic_wave(slicer_cm.STREAM)
    del wave["v(so_n)"]
    with pytest.raises(slicer_cm.SweepError):
        slicer_cm.judge(wave, slicer_cm.STREAM, REF, VDD)
    wave = synthetic_wave(slicer_cm.STREAM)
    wave["v(se_p)"][500] = np.nan
    with pytest.raises(measure.MeasureError):
        slicer_cm.judge(wave, slicer_cm.STREAM, REF, VDD)


def test_input_ramps_centre_on_the_boundary_at_the_slew():
    values = slicer_cm.levels("L+", 0.5, 0.0, 1.71)
    assert values == pytest.approx([0.0, 0.52])
    text = slicer_cm.input_pwl(values, 2e9)
    numbers = [float(x) for x in text[4:-1].split()]
    times, volts = numbers[0::2], numbers[1::2]
    boundary = slicer_cm.bit_centre(1) - UI / 2
    assert volts == pytest.approx([0.0, 0.0, 0.52])
    assert times[2] - times[1] == pytest.approx(0.52 / 2e9, rel=1e-4)
    assert (times[1] + times[2]) / 2 == pytest.approx(boundary, rel=1e-5)


def test_an_edge_into_the_decision_or_a_bad_symbol_fails():
    with pytest.raises(slicer_cm.SweepError):
        slicer_cm.input_pwl([0.0, 1.71], 1e9)
    with pytest.raises(slicer_cm.SweepError):
        slicer_cm.input_pwl([0.0, 0.5], 0.0)
    with pytest.raises(slicer_cm.SweepError):
        slicer_cm.bit_value("x")


def test_cases_follow_the_bit_before():
    assert slicer_cm.case_of("L", "+") == "1 after full 0"
    assert slicer_cm.case_of("H", "-") == "0 after full 1"
    assert slicer_cm.case_of("-", "+") == "1 after small 0"
    assert slicer_cm.case_of("+", "-") == "0 after small 1"
    assert slicer_cm.case_of("H", "+") == "other"
    assert slicer_cm.case_of("+", "H") == "other"
