"""Supply drift timing tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import drift  # noqa: E402

PERIOD = drift.PERIOD
UI = drift.UI


def test_rising_and_falling_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 600e6 * (time - 100e-12))
    rising = drift.crossing_times(time, wave, 0.0, rising=True)
    falling = drift.crossing_times(time, wave, 0.0, rising=False)
    assert rising[0] == pytest.approx(100e-12, abs=0.2e-12)
    assert falling[0] == pytest.approx(100e-12 + PERIOD / 2, abs=0.2e-12)
    assert len(rising) == 6


@pytest.mark.parametrize("wave", [np.array([0.0, np.nan, 1.0]), np.array([0.0, 1.0])])
def test_crossings_refuse_a_garbled_wave(wave):
    with pytest.raises(drift.DriftError):
        drift.crossing_times(np.array([0.0, 1e-9, 2e-9]), wave, 0.5)


def test_wrap_folds_into_half_a_period():
    assert drift.wrap(0.6 * PERIOD, PERIOD) == pytest.approx(-0.4 * PERIOD)
    assert drift.wrap(-0.6 * PERIOD, PERIOD) == pytest.approx(0.4 * PERIOD)
    assert drift.wrap(10e-12, PERIOD) == pytest.approx(10e-12)


def test_too_few_edges_fail():
    with pytest.raises(drift.DriftError):
        drift.edge_position([1e-9, 2e-9, 12e-9], 10e-9, PERIOD, 0.0)


def test_unlocked_clock_fails():
    edges = 10e-9 + np.arange(6) * PERIOD * 1.05
    with pytest.raises(drift.DriftError):
        drift.check_lock(edges, 9e-9, PERIOD)
    drift.check_lock(10e-9 + np.arange(6) * PERIOD, 9e-9, PERIOD)


def synthetic(delays, vdd=1.8):
    """Waveforms whose rising edges sit at the given delays after the TX clock edge."""
    time = np.arange(0, drift.T0 + drift.RUN, 1e-12)
    tx_edge = drift.T0 + drift.EDGE / 2

    def clock(delay, swing=vdd, offset=0.0):
        return offset + swing / 2 * (1 + np.sin(2 * np.pi / PERIOD * (time - tx_edge - delay)))

    # a 0011 pattern crosses its middle once a period, rising and falling in turn
    data = 0.35 + 0.3 * np.sin(np.pi / PERIOD * (time - drift.T0 - delays["data"]))
    return {
        "time": time,
        "v(cp_rx)": clock(delays["incoming"], 0.7),
        "v(cn_rx)": clock(delays["incoming"] + PERIOD / 2, 0.7),
        "v(injp)": clock(delays["clk_rx"]),
        "v(p0)": clock(delays["ring"]),
        "v(lclk)": clock(delays["phase_mux"]),
        "v(sclk)": clock(delays["deskew"]),
        "v(rxin)": data,
    }


def test_positions_name_every_node():
    delays = {"incoming": 100e-12, "clk_rx": 300e-12, "ring": 700e-12, "phase_mux": 1100e-12,
              "deskew": 1500e-12, "data": 250e-12}
    wave = synthetic(delays)
    threshold = drift.data_threshold(wave)
    assert threshold == pytest.approx(0.35, abs=0.01)
    placed = drift.positions(wave, wave, 1.8, threshold)
    for name, delay in delays.items():
        period = UI if name == "data" else PERIOD
        assert placed[name] == pytest.approx(delay % period, abs=0.5e-12), name


def test_moves_split_the_clock_path_by_stage():
    nominal = {"incoming": 100e-12, "clk_rx": 300e-12, "ring": 700e-12, "phase_mux": 1100e-12,
               "deskew": 1500e-12, "data": 250e-12}
    shifted = {"incoming": 101e-12, "clk_rx": 310e-12, "ring": 730e-12, "phase_mux": 1135e-12,
               "deskew": 1585e-12, "data": 248e-12}
    move = drift.moves(nominal, shifted)
    assert move["incoming"] == pytest.approx(1e-12)
    assert move["clk_rx"] == pytest.approx(9e-12)
    assert move["ring"] == pytest.approx(20e-12)
    assert move["phase_mux"] == pytest.approx(5e-12)
    assert move["deskew"] == pytest.approx(50e-12)
    assert move["lane_clock"] == pytest.approx(84e-12)
    assert move["data"] == pytest.approx(-2e-12)
    assert move["sampling"] == pytest.approx(87e-12)
    back = drift.moves(shifted, nominal)
    assert back["lane_clock"] == pytest.approx(-84e-12)
    assert back["sampling"] == pytest.approx(-87e-12)


def test_flat_data_fails():
    wave = synthetic({"incoming": 0, "clk_rx": 0, "ring": 0, "phase_mux": 0, "deskew": 0,
                      "data": 0})
    wave["v(rxin)"] = np.full(wave["time"].shape, 0.3)
    with pytest.raises(drift.DriftError):
        drift.data_threshold(wave)
