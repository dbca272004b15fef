"""Lane deck helper tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lanedeck  # noqa: E402
from characterisation import ring  # noqa: E402

PERIOD = lanedeck.PERIOD
UI = lanedeck.UI


def test_circular_mean_across_the_wrap():
    values = np.array([PERIOD - 2e-12, PERIOD - 1e-12, 1e-12, 2e-12]) + 5 * PERIOD
    mean = lanedeck.circular_mean(values, PERIOD)
    print(f"circular_mean: {mean * 1e12:.2f} ps for edges around the wrap")
    assert min(mean, PERIOD - mean) < 0.1e-12


def test_circular_mean_plain():
    mean = lanedeck.circular_mean(np.array([400e-12, 420e-12]), PERIOD)
    print(f"circular_mean: {mean * 1e12:.2f} ps against 410")
    assert abs(mean - 410e-12) < 0.1e-12


def test_split_even_odd_and_pwl():
    even, odd = lanedeck.split_even_odd([1, 0, 1, 1, 0, 0, 1])
    print(f"split_even_odd: {list(even)} {list(odd)}")
    assert list(even) == [1, 1, 0]
    assert list(odd) == [0, 1, 0]
    text = lanedeck.pwl_from_levels([1e-9, 2e-9, 3e-9], [1, 1, 0], 0, 1.8, edge=50e-12)
    numbers = [float(x) for x in text[4:-1].split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    print(f"pwl_from_levels: {points}")
    expected = [0, 0, 1e-9, 0, 1.05e-9, 1.8, 3e-9, 1.8, 3.05e-9, 0]
    assert numbers == pytest.approx(expected)


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        lanedeck.Corner()


def test_choose_dac_code_nearest_bracketed():
    measured = {96: 532.4e6, 160: 700.1e6, 118: 596.8e6, 119: 599.7e6, 120: 602.6e6}
    code, frequency = ring.choose_dac_code(measured, 600e6)
    print(f"choose_dac_code: {code} at {frequency / 1e6:.1f} MHz")
    assert code == 119
    # the nearer code above wins when it is nearer
    measured[120] = 600.2e6
    assert ring.choose_dac_code(measured, 600e6)[0] == 120


def test_choose_dac_code_needs_a_bracket():
    with pytest.raises(SystemExit):
        ring.choose_dac_code({96: 532.4e6, 160: 700.1e6, 119: 599.7e6}, 600e6)
    with pytest.raises(SystemExit):
        ring.choose_dac_code({}, 600e6)
    # the end of the code range needs none
    assert ring.choose_dac_code({200: 560e6, 255: 590e6}, 600e6)[0] == 255


def counted_answers(answers):
    """A stand-in for run_counted that gives the answers in turn, each (exit code, stdout,
    stderr, CPU seconds), and counts the seconds to this thread as run_counted does."""
    answers = iter(answers)
    calls = []

    def run(command, cwd, scratch):
        calls.append((Path(cwd) / command[-1]).read_text())
        code, out, err, seconds = next(answers)
        lanedeck._usage.seconds = lanedeck.thread_cpu_seconds() + seconds
        return code, out, err
    return run, calls


def test_ngspice_counts_every_attempt(tmp_path, monkeypatch):
    class Place:
        workdir = tmp_path
    run, calls = counted_answers([(1, "", "timestep too small\n", 2.0)] * 3)
    monkeypatch.setattr(lanedeck, "run_counted", run)
    lines = ["lane", lanedeck.KLU_OPTION, f".tran 2p 1e-9{lanedeck.TRAN_STEP_TEXT}", ".end"]
    cpu = []
    with pytest.raises(SystemExit):
        lanedeck.ngspice(Place(), "deck", lines, cpu)
    print(f"ngspice: {len(calls)} attempts, {cpu} CPU seconds")
    assert cpu == pytest.approx([2.0, 2.0, 2.0])
    assert lanedeck.TRAN_STEP_RETRY_TEXT in calls[1]
    assert lanedeck.KLU_OPTION not in calls[2]
    assert (tmp_path / "deck.attempt1.log").is_file()


def test_ngspice_returns_the_first_run_through(tmp_path, monkeypatch):
    class Place:
        workdir = tmp_path
    run, _ = counted_answers([(1, "", "stopped\n", 3.0), (0, "result 1\n", "", 4.0)])
    monkeypatch.setattr(lanedeck, "run_counted", run)
    cpu = []
    lines = ["lane", lanedeck.KLU_OPTION, f".tran 2p 1e-9{lanedeck.TRAN_STEP_TEXT}", ".end"]
    assert lanedeck.ngspice(Place(), "deck", lines, cpu) == "result 1\n"
    assert cpu == pytest.approx([3.0, 4.0])
    assert (tmp_path / "deck.log").read_text() == "result 1\n"
