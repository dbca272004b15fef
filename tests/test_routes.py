"""Package route tests"""

import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the folder itself, since benches/model.py shadows the model package once benches/ is on the path
sys.path.insert(0, str(ROOT / "model"))

from route_check import (  # noqa: E402
    check_route,
    compare,
    failures,
    pulse_response,
    read_s21,
    read_waveform,
)

UI = 833.33e-12
EDGE = 50e-12
DELAY = 100e-12
AMPLITUDE = 1.0

# Every port other than the driven victim input sits on 50 ohm
DECK = """{name} pulse and S21
.include {root}/package/{name}.sp
Vsrc src 0 dc 0 ac 1 pulse(0 {amplitude} {delay} {edge} {edge} {flat} 1)
Rsrc src v_near 50
Xroute v_near v_far n1_near n1_far n2_near n2_far cp_near cp_far cn_near cn_far {name}
Rv v_far 0 50
Rn1a n1_near 0 50
Rn1b n1_far 0 50
Rn2a n2_near 0 50
Rn2b n2_far 0 50
Rcpa cp_near 0 50
Rcpb cp_far 0 50
Rcna cn_near 0 50
Rcnb cn_far 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 801 0 20g
let s21 = 2*v(v_far)
wrdata s21.txt s21
tran 1p 10n 0 1p
wrdata pulse.txt v(v_far)
.endc
.end
"""


def simulate(name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, root=ROOT, amplitude=AMPLITUDE, delay=DELAY,
                                edge=EDGE, flat=UI - EDGE))
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, timeout=110)
    print(f"{name}: ngspice took {time.monotonic() - start:.1f} s")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return folder / "s21.txt", folder / "pulse.txt"


@pytest.fixture(scope="module", params=["long_route", "short_route"])
def route(request, tmp_path_factory):
    name = request.param
    ac_path, tran_path = simulate(name, tmp_path_factory.mktemp(name))
    return name, ac_path, tran_path


def test_pulse_matches_s21(route):
    name, ac_path, tran_path = route
    result = check_route(ac_path, tran_path, AMPLITUDE, UI, EDGE, DELAY)
    print(f"{name}: peak {result['peak']:.4f} V, peak error {result['peak_error']:.2e}, "
          f"rms error {result['rms_error']:.2e}, "
          f"peak time error {result['peak_time_error'] * 1e12:.1f} ps")
    assert result["peak"] > 0
    assert failures(result) == []


def test_scaled_or_inverted_s21_fails(route):
    name, ac_path, tran_path = route
    freq, s21 = read_s21(ac_path)
    sim_time, sim_volts = read_waveform(tran_path)
    grid = np.arange(0, sim_time[-1], 1e-12)
    simulated = np.interp(grid, sim_time, sim_volts)

    # check each slip against the simulated transient
    for label, factor in [("doubled", 2.0), ("halved", 0.5), ("inverted", -1.0)]:
        predicted = pulse_response(freq, factor * s21, grid, AMPLITUDE, UI, EDGE, DELAY)
        missed = failures(compare(grid, simulated, predicted))
        print(f"{name}: {label} S21 fails on {missed}")
        assert "peak_error" in missed and "rms_error" in missed

    # shift by 40 ps
    delayed = s21 * np.exp(-2j * np.pi * freq * 40e-12)
    predicted = pulse_response(freq, delayed, grid, AMPLITUDE, UI, EDGE, DELAY)
    missed = failures(compare(grid, simulated, predicted))
    print(f"{name}: S21 delayed by 40 ps fails on {missed}")
    assert "peak_time_error" in missed


def test_pulse_through_known_channel():
    # S21 of a matched 6 dB pad with 300 ps of delay gives the pulse at a quarter amplitude
    freq = np.arange(801) * 25e6
    s21 = 0.5 * np.exp(-2j * np.pi * freq * 300e-12)
    grid = np.arange(0, 5e-9, 1e-12)
    predicted = pulse_response(freq, s21, grid, AMPLITUDE, UI, EDGE, DELAY)
    flat_top = (grid > DELAY + 300e-12 + 2 * EDGE) & (grid < DELAY + 300e-12 + UI - EDGE)
    print(f"known channel: flat top {predicted[flat_top].mean():.4f} V")
    assert np.allclose(predicted[flat_top], 0.25, atol=0.01)
    half = grid[np.argmax(predicted > 0.125)]
    assert abs(half - (DELAY + 300e-12 + EDGE / 2)) < 5e-12
    assert abs(predicted[grid > 2.5e-9]).max() < 0.01


def test_missing_output_raises(tmp_path):
    present = tmp_path / "pulse.txt"
    present.write_text("time v(v_far)\n0 0\n1e-12 0.1\n2e-12 0.2\n")
    print("missing S21 file must raise")
    with pytest.raises(FileNotFoundError):
        check_route(tmp_path / "s21.txt", present, AMPLITUDE, UI, EDGE, DELAY)


def test_garbled_output_raises(tmp_path):
    s21 = tmp_path / "s21.txt"
    s21.write_text("frequency s21 s21\n0 0.4 0\n2.5e7 0.38\n")
    pulse = tmp_path / "pulse.txt"
    pulse.write_text("time v(v_far)\n0 0\n1e-12 nan\n")
    print("short row and non-finite value must raise")
    with pytest.raises(ValueError):
        read_s21(s21)
    with pytest.raises(ValueError):
        read_waveform(pulse)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_waveform(empty)

