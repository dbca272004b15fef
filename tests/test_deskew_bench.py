"""Deskew bench arithmetic on stand-in cells"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from deskew_standins import PHASE_MUX, SLICER, deskew  # noqa: E402

STEP = 2.0  # ps per code in the stand-in, 2 mV of threshold on a 1 V/ns ramp
RAMP = "0.2+0.002*v(code)"


def run(cells, folder):
    """Run the bench with stand-in cells, return its figures and log."""
    bench = (ROOT / "benches" / "deskew.sp").read_text().splitlines(True)
    deck = bench[0] + ".param vdd=1.8\n" + cells + "".join(bench[1:])
    (folder / "deck.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True,
                         cwd=folder).stdout
    figures = {name: float(value) for name, value in
               re.findall(r"^(step_min_ps|step_max_ps|range_ps) = (\S+)", log, re.M)}
    return figures, log


def near(value, expected, tolerance=0.3):
    # the bench's own timing noise on the stand-in is about 0.2 ps
    return value == pytest.approx(expected, abs=tolerance)


def test_even_steps(tmp_path):
    figures, _ = run(PHASE_MUX + SLICER + deskew(RAMP, RAMP), tmp_path)
    print(f"deskew bench, even steps: {figures}")
    assert near(figures["step_min_ps"], STEP)
    assert near(figures["step_max_ps"], STEP)
    assert near(figures["range_ps"], 127 * STEP, 1.0)


@pytest.mark.parametrize("swapped", [False, True])
def test_long_and_short_steps_in_both_orders(tmp_path, swapped):
    long_step = "0.2+0.002*v(code)+0.004*(v(code)>40.5)"
    short_step = "0.2+0.002*v(code)-0.001*(v(code)>90.5)"
    paths = (short_step, long_step) if swapped else (long_step, short_step)
    figures, _ = run(PHASE_MUX + SLICER + deskew(*paths), tmp_path)
    print(f"deskew bench, uneven steps (swapped {swapped}): {figures}")
    assert near(figures["step_max_ps"], 3 * STEP)
    assert near(figures["step_min_ps"], 0.5 * STEP)
    assert near(figures["range_ps"], 126.5 * STEP, 1.0)


def test_falling_delay_gives_negative_step(tmp_path):
    falling = "0.2+0.002*v(code)-0.006*(v(code)>63.5)"
    figures, _ = run(PHASE_MUX + SLICER + deskew(falling, RAMP), tmp_path)
    print(f"deskew bench, falling delay: {figures}")
    assert near(figures["step_min_ps"], -2 * STEP)


def test_missing_edge_prints_no_figures(tmp_path):
    missing = "0.2+0.002*v(code)+10*(v(code)>99.5)*(v(code)<100.5)"
    figures, log = run(PHASE_MUX + SLICER + deskew(missing, RAMP), tmp_path)
    print(f"deskew bench, missing edge: {figures}")
    assert not figures
    assert "no output edge in the run window at code 100" in log
