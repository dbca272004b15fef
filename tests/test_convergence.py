"""Convergence sweep measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import convergence  # noqa: E402
from lanedeck import PERIOD  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8


def square_clock(delay, stop=40e-9, step=1e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) % PERIOD) / PERIOD
    return {"time": time, "v(sclk)": np.where(phase < 0.5, VDD, 0.0)}


def test_edges_of_a_known_clock():
    wave = square_clock(100e-12)
    edges = convergence.clock_edges(wave, "v(sclk)", VDD, 5e-9, 35e-9)
    print(f"{edges.size} edges, first at {edges[0] * 1e9:.4f} ns")
    assert np.allclose(np.diff(edges), PERIOD, atol=2e-12)
    assert abs((edges[0] - 100e-12) % PERIOD) < 2e-12 or \
        abs((edges[0] - 100e-12) % PERIOD - PERIOD) < 2e-12


def test_too_few_edges_fail():
    wave = square_clock(100e-12, stop=4e-9)
    with pytest.raises(MeasureError):
        convergence.clock_edges(wave, "v(sclk)", VDD, 0, 4e-9)


def test_shift_has_its_sign_and_size():
    reference = 1e-9 + PERIOD * np.arange(20)
    later = reference + 3e-12
    mean, largest = convergence.edge_shift(later, reference)
    print(f"later by 3 ps: mean {mean * 1e12:+.2f} ps, largest {largest * 1e12:+.2f} ps")
    assert mean == pytest.approx(3e-12, abs=1e-14)
    mean, _ = convergence.edge_shift(reference - 3e-12, reference)
    assert mean == pytest.approx(-3e-12, abs=1e-14)


def test_largest_edge_is_found_in_either_order():
    reference = 1e-9 + PERIOD * np.arange(20)
    for index, sign in ((2, 1), (17, -1)):
        moved = reference.copy()
        moved[index] += sign * 5e-12
        moved[10] -= sign * 1e-12
        _, largest = convergence.edge_shift(moved, reference)
        print(f"edge {index} moved by {sign * 5:+d} ps: largest {largest * 1e12:+.2f} ps")
        assert largest == pytest.approx(sign * 5e-12, abs=1e-14)


def test_edge_without_partner_fails():
    reference = 1e-9 + PERIOD * np.arange(20)
    with pytest.raises(MeasureError):
        convergence.edge_shift(reference + PERIOD / 2, reference)


def test_rusage_of_a_saved_run(tmp_path):
    log = tmp_path / "lane_long.log"
    log.write_text("Total analysis time (seconds) = 726.89\nTotal elapsed time (seconds) = 733.640 \n")
    assert convergence.rusage_seconds(log) == pytest.approx(733.64)
    log.write_text("Total analysis time (seconds) = 726.89\n")
    with pytest.raises(SystemExit):
        convergence.rusage_seconds(log)


def test_setting_lists():
    assert convergence.numbers("20,10,5", 1e-12, "steps") == pytest.approx([20e-12, 10e-12, 5e-12])
    for text in ("20,x", "", "5,-1"):
        with pytest.raises(SystemExit):
            convergence.numbers(text, 1e-12, "steps")


def test_lane_run_of_another_corner_is_refused(tmp_path, monkeypatch):
    lane_run = tmp_path / "lane"
    lane_run.mkdir()
    (lane_run / "lane_long.json").write_text('{"corner": "ss_hot", "mode": "long"}')
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(sys, "argv", ["convergence.py", "long", "--corner", "tt", "--lane",
                                      str(lane_run), "--workdir", str(tmp_path / "work")])
    with pytest.raises(SystemExit, match="long route at ss_hot"):
        convergence.main()


def test_settings_list_reads_each_triple_in_order():
    grid = convergence.settings_list("20:1e-3:1:trap,5:2e-3:7")
    assert [setting[0] for setting in grid] == pytest.approx([20e-12, 5e-12])
    assert [setting[1:] for setting in grid] == [(1e-3, 1.0, "trap"), (2e-3, 7.0, "gear")]


@pytest.mark.parametrize("text", ["20:1e-3", "20:1e-3:x", "20:0:7", "10:1e-3:1:euler"])
def test_garbled_setting_is_refused(text):
    with pytest.raises(SystemExit):
        convergence.settings_list(text)


def test_given_codes_need_a_parameter_file():
    with pytest.raises(SystemExit, match="needs --params"):
        convergence.given_codes("81,3,43,54", None, "long")


def test_given_codes_read_four_integers(tmp_path):
    with pytest.raises(SystemExit, match="four integers"):
        convergence.given_codes("81,3,43", tmp_path / "params.txt", "long")


def test_solver_option_names_both_tolerances():
    assert convergence.solver_option(1e-3, 3, "trap") == ".option reltol=0.001 trtol=3 method=trap"
