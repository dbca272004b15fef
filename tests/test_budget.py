"""Crosstalk and jitter budget"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the folder itself, since benches/model.py shadows the model package once benches/ is on the path
sys.path.insert(0, str(ROOT / "model"))

from budget import (  # noqa: E402
    UI,
    BudgetError,
    bathtub,
    budget,
    eye_edges,
    gaussian_tail,
    q_at,
    read_params,
    side_margins,
)

CASES = ROOT / "tests" / "cases"
UNIT_STEP = CASES / "params_unit_step.txt"
EXAMPLE = CASES / "params_example.txt"
SIGMA = 6e-12


def test_gaussian_tail_at_1e12():
    assert q_at(1e-12) == pytest.approx(7.034, abs=0.001)
    assert gaussian_tail(q_at(1e-12)) == pytest.approx(1e-12, rel=1e-6)
    assert q_at(1e-3) == pytest.approx(3.090, abs=0.001)


def test_rectangular_eye_loses_two_q_sigma():
    # open from 200 ps to 700 ps on a 1 ps grid, closed elsewhere
    delays = np.arange(0, 1000) * 1e-12
    opening = np.where((delays >= 200e-12) & (delays <= 700e-12), 0.5, 0.0)
    left, right = eye_edges(delays, opening)
    assert left == pytest.approx(200e-12, abs=1e-12)
    assert right == pytest.approx(700e-12, abs=1e-12)
    centre = 0.5 * (left + right)
    margin_left, margin_right = side_margins(left, right, centre, SIGMA)
    width = margin_left + margin_right
    assert width == pytest.approx((right - left) - 2 * 7.034 * SIGMA, abs=0.1e-12)
    assert margin_left == pytest.approx(margin_right)


@pytest.mark.parametrize("offset", [-40e-12, 40e-12])
def test_unequal_margins_in_both_orders(offset):
    left, right = 200e-12, 700e-12
    margin_left, margin_right = side_margins(left, right, 450e-12 + offset, SIGMA,
                                             quantisation=5e-12, drift=10e-12)
    random = q_at(1e-12) * SIGMA
    assert margin_left == pytest.approx(250e-12 + offset - random - 15e-12)
    assert margin_right == pytest.approx(250e-12 - offset - random - 15e-12)
    assert min(margin_left, margin_right) == pytest.approx(250e-12 - 40e-12 - random - 15e-12)


def test_bathtub_meets_1e12_at_the_margin():
    left, right = 200e-12, 700e-12
    edge = left + q_at(1e-12) * SIGMA
    assert bathtub(left, right, SIGMA, [edge])[0] == pytest.approx(1e-12, rel=1e-3)
    assert bathtub(left, right, SIGMA, [450e-12])[0] < 1e-12


def test_unit_step_eye_in_the_budget():
    # ones settle 8 samples of UI/64 after their launch, zeros 16, and both stay a UI
    result = budget(read_params(UNIT_STEP), "long", 0.0, 0.0)
    print(f"budget: unit-step eye {result['eye_width_ui']:.4f} UI")
    assert result["eye_left_s"] == pytest.approx(15.5 * UI / 64, abs=1 * UI / 64)
    assert result["eye_right_s"] == pytest.approx(71.5 * UI / 64, abs=1 * UI / 64)
    assert result["crosstalk_ui"] == pytest.approx(0.0, abs=1e-9)


def test_budget_terms_add_up():
    params = read_params(EXAMPLE)
    result = budget(params, "long", 20e-12, 15e-12)
    print(f"budget: example eye {result['eye_width_ui']:.4f} UI, "
          f"margin {result['margin_ui']:.4f} UI")
    half = 0.5 * (result["eye_right_s"] - result["eye_left_s"])
    losses = result["random_jitter_s"] + result["deskew_quantisation_s"] + 15e-12
    assert result["margin_right_s"] == pytest.approx(half - 20e-12 - losses)
    assert result["margin_left_s"] == pytest.approx(half + 20e-12 - losses)
    assert result["margin_ui"] * UI == pytest.approx(result["margin_right_s"])
    assert result["deskew_quantisation_s"] == pytest.approx(0.5 * 1.5e-9 / 127)
    assert result["crosstalk_ui"] > 0


def garble(tmp_path, old, new):
    text = EXAMPLE.read_text()
    assert old in text
    path = tmp_path / "garbled.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("long_ref example 1 0.179", "long_ref example 1 0.179q"),
    ("spd_tap example 1 2", "spd_tap example 2 2"),
    ("jitter_rms specification 1 6e-12", ""),
    ("vdd example 1 1.8", "vdd example"),
])
def test_garbled_file_fails(tmp_path, old, new):
    with pytest.raises(BudgetError):
        read_params(garble(tmp_path, old, new))


def test_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(EXAMPLE),
                             "--sampling-error", "20e-12", "--drift", "15e-12"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["margin_ui"]) == pytest.approx(
        budget(read_params(EXAMPLE), "long", 20e-12, 15e-12)["margin_ui"], rel=1e-5)
    for name in ("eye_width_ui", "crosstalk_ui", "random_jitter_s", "deskew_quantisation_s",
                 "sampling_error_s", "drift_s"):
        assert name in values


def test_command_line_fails_on_garbled_file(tmp_path):
    path = garble(tmp_path, "long_ref example 1 0.179", "long_ref example 1 x")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(path),
                             "--sampling-error", "0", "--drift", "0"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "not a number" in result.stderr
